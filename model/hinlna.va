`include "constants.vams"
`include "disciplines.vams"

module hinlna(rfin, rfout, en, ibias, vdd, vss);
    inout rfin, rfout, en, ibias, vdd, vss;
    electrical rfin, rfout, en, ibias, vdd, vss;
    electrical active, inner, noise, quadrature, pole, second, charge;
    branch (rfin, inner) series;

    // input impedance and bias
    parameter real input_resistance = 50 from (0:inf);
    parameter real input_inductance = 1.5n from [0:inf);
    parameter real input_capacitance = 0 from [0:inf);
    parameter real input_leak_resistance = 1k from (0:inf);
    parameter real input_bias = 0.65;
    parameter real ibias_resistance = 65k from (0:inf);

    // rfin to the unloaded output: inverting, one pole, or two where the
    // fitted phase lags by more than 90 degrees; 0 leaves the second out
    parameter real gain = 6 from (0:inf);
    parameter real pole_frequency = 3G from (0:inf);
    parameter real second_pole_frequency = 0 from [0:inf);
    parameter real output_conductance = 20m from (0:inf);
    parameter real output_capacitance = 0 from [0:inf);
    parameter real output_bias = 0.56;

    // third-order gain change per V^2 of rfin amplitude, and its angle
    parameter real cubic = 0 from [0:inf);
    parameter real cubic_angle = 180 from [-180:180];
    parameter real carrier_frequency = 2.44G from (0:inf);

    // noise voltage in series with rfin
    parameter real input_noise = 1n from [0:inf);

    // supply current less the load current at rfout, and enable settling
    parameter real quiescent_current = 4.2m from [0:inf);
    parameter real wake_time_constant = 40n from (0:inf);
    parameter real enable_threshold = 0.5 from (0:1);
    parameter real enable_width = 20m from (0:inf);

    real enable, signal, envelope, third_order, leak, second_tau;

    analog begin
        // enable state
        enable = 0.5 * (1 + tanh((V(en, vss) - enable_threshold * V(vdd, vss)) / enable_width));
        I(active) <+ V(active) - enable;
        I(active) <+ ddt(wake_time_constant * V(active));

        // input
        V(series) <+ input_resistance * I(series) + ddt(input_inductance * I(series)) + V(charge);

        // series capacitor with its leak across it, so that rfin keeps its dc
        // level behind the bench's coupling capacitor; 0 leaves it out
        leak = input_capacitance > 0 ? input_leak_resistance : 0;
        I(charge) <+ V(charge) + ddt(leak * input_capacitance * V(charge)) - leak * I(series);
        V(inner, vss) <+ input_bias * V(active);
        I(ibias, vss) <+ V(ibias, vss) / ibias_resistance;
        V(noise) <+ white_noise(input_noise * input_noise, "input");

        // the quadrature copy of the signal at the carrier lets the cubic term
        // carry the phase of the gain change as well as its magnitude
        signal = V(rfin, vss) - input_bias * V(active) + V(noise);
        I(quadrature) <+ V(quadrature);
        I(quadrature) <+ -ddt(signal / (`M_TWO_PI * carrier_frequency));

        envelope = signal * signal + V(quadrature) * V(quadrature);
        third_order = cubic * envelope * (signal * cos(cubic_angle * `M_PI / 180)
            + V(quadrature) * sin(cubic_angle * `M_PI / 180));

        // gain and pole
        I(pole) <+ V(pole) + gain * V(active) * (signal + third_order);
        I(pole) <+ ddt(V(pole) / (`M_TWO_PI * pole_frequency));
        second_tau = second_pole_frequency > 0 ? 1 / (`M_TWO_PI * second_pole_frequency) : 0;
        I(second) <+ V(second) - V(pole);
        I(second) <+ ddt(second_tau * V(second));

        // output, fed from vdd so that the load current is a supply current
        I(vdd, rfout) <+ output_conductance * (output_bias * V(active) + V(second) - V(rfout, vss));
        I(rfout, vss) <+ ddt(output_capacitance * V(rfout, vss));
        I(vdd, vss) <+ quiescent_current * V(active);
    end
endmodule
