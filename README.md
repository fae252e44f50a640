# hinlna

hinlna is an inductorless resistive-feedback low-noise amplifier hard macro for SKY130, for the receive chain of a 2.4 GHz IEEE 802.15.4 radio. A gm-enhanced cascode amplifies the input, and an LVT source follower with a feedback resistor closes a shunt-shunt loop back to the input gate. The loop is DC-coupled: the follower sits in its own isolated p-well with its body tied to its source, and it biases the input device through the feedback resistor with no series capacitor. A second follower drives the mixer input, a replica holds the input device at 3 mA over corners, and a header switch with an RC one-shot gives a power-down pin with a defined wake-up.

```
            vdd ──┬──────────────────────────────────────────────┐
                  │ pdctl: enable buffer, header MH, one-shot     │
             en ──┤  vdda (switched)    pd, fc, fcb ─► bias       │
                  └──────────────┬───────────────────────────────┘
                                 │ vdda
   ibias ─► bias (replica) ─ vbp, vcas ─┐
                                        ▼
  rfin ──┬──► core: M1 CS, M2 cascode, R1 boost, MP load, RL+CL ──► out ──► buf (SF) ──► rfout
         │                                                          │
         └──────── RF ◄── fb: SF in isolated p-well (fs) ◄──────────┘
```

## Results

hinlna_core, hinlna_fb and hinlna_buf are drawn, and every bench of the macro runs on their extracted netlists (capacitance only), with the bias and enable blocks on their schematics and the well junctions and the wiring between the blocks in spice/hinlna.spice. The corner columns come from `signoff run signoff/hinlna.toml` in the work tree at the second cut's last layout. The power at the four corners other than tt, which the power row does not judge, comes from `signoff sim signoff/hinlna.toml wake` on the same netlists. The last column is the worst corner with every block on its schematic, from `signoff sim signoff/hinlna.toml BENCH --corner CORNER --schematic`. Rows that miss are listed in `signoff/pending`. Because two blocks stay schematic, the sign-off run labels its rows "on the schematic".

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | schematic, worst | met |
|---|---|---|---|---|---|---|---|---|
| gain at 2.44 GHz (dB) | at least 10 | 14.62 | 14.83 | 13.62 | 14.77 | 14.09 | 14.26 (ss_hot) | yes |
| gain over 10 mismatch samples at tt (dB) | at least 10 | 14.22 to 15.41 | | | | | 14.51 | yes |
| S11, 2.40 to 2.48 GHz (dB) | at most -8 | -18.39 | -13.61 | -9.66 | -17.39 | -33.78 | -13.54 (ss_hot) | yes |
| S11 over 30 mismatch samples at tt (dB) | at most -8 | -21.02 to -15.36 | | | | | | yes |
| NF at 2.44 GHz (dB) | at most 5 | 5.42 | 4.46 | 6.55 | 4.24 | 5.99 | 6.46 (ss_hot) | no, tt, ss_hot and ff_hot |
| tone gain, lowest of 2.40, 2.44, 2.48 GHz (dB) | at least 10 | 14.53 | 14.72 | 13.51 | 14.70 | 14.02 | 14.17 (ss_hot) | yes |
| loop phase margin (deg) | at least 45 | 104.0 | 97.8 | 114.7 | 99.4 | 116.7 | 99.8 (ss_cold) | yes |
| loop gain margin (dB) | at least 10 | 15.54 | 14.37 | 16.71 | 15.02 | 17.46 | 15.71 (ss_cold) | yes |
| supply power, settled (mW) | at most 17 at tt | 8.10 | 6.31 | 6.92 | 9.60 | 10.92 | 8.06 (tt) | yes |
| wake-up (us) | at most 1 | 0.158 | 0.135 | 0.182 | 0.130 | 0.171 | 0.182 (ss_hot) | yes |
| power-down current (uA) | at most 2 | 0.0009 | 0.00002 | 0.0022 | 0.0005 | 0.245 | 0.245 (ff_hot) | yes |
| start-up after a 1 us supply ramp (us) | at most 10 | 0.966 | 0.965 | 0.974 | 0.973 | 0.968 | 0.973 (ss_hot) | yes |
| MP's Vds - Vdsat at ss_cold (V) | at least 0.05 | | 0.059 | | | | 0.064 | yes |
| settled current, 1 and 10 ns steps (%) | at most 0.5 | 0 | 0 | 0 | 0 | 0 | | yes |
| settled current against the operating point (%) | at most 2 | 0.00000 | 0.00001 | 0.00001 | 0.00000 | 0.00003 | | yes |
| IIP3, model (dBm) | at least -10 | not built | | | | | | no |
| model gain error (dB) | at most 0.5 | not built | | | | | | no |

The stretch rows are S11 of -10 dB or better (missed at ss_hot, -9.66 dB) and IIP3 of -6 dBm or better (not measured). The planted faults are caught: the header driver stuck off fails the wake row (1.9 us, a lower bound), and a follower's p-well left untied from its source fails the LVS of hinlna_fb. On the extracted transistors the two-tone intercept is -15.33 dBm at tt and -17.06 dBm at ss_cold (`make twotone`, doc/linearity.rst), and the range crossings are in doc/crossings.rst.

| drawn block | area (um2) | configuration |
|---|---|---|
| hinlna_core | 2468 | signoff/hinlna_core.toml, gain row at tt, ss_hot and ff_cold |
| hinlna_fb | 1045 | signoff/hinlna_fb.toml, S11 row at tt, ss_hot and ff_cold |
| hinlna_buf | 605 | signoff/hinlna_buf.toml, gain row at tt, ss_hot and ff_cold |

The curves below were made by `make plots` (doc/plots.py) from the ac and wake benches at tt, and the layouts by `make layout-png`.

![gain and S11 at tt](doc/ac_tt.png) ![wake-up at tt](doc/wake_tt.png)

![hinlna_core](doc/layout_core.png)

![hinlna_fb](doc/layout_fb.png) ![hinlna_buf](doc/layout_buf.png)

## Commands

The main job, the whole macro's tone and ac benches at typical:

    make main

The tests, which run the measurement code's pytest suite and then `signoff run` on each configuration in signoff/:

    make check

`make` alone netlists the leaf schematics into build/xschem/, writes the well-diode models into build/spice/, draws hinlna_core, hinlna_fb and hinlna_buf into build/layout/ and builds the Python environment in build/venv/ from requirements.txt. Outside CI, `make crossings`, `make linearity` and `make twotone` run the range crossings and the transistor linearity (doc/crossings.rst, doc/linearity.rst), and `make plots` and `make layout-png` draw the pictures in doc/.

## Tools

The project needs ngspice, xschem, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the sign-off command installed on the machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols, xschemrc |
| spice/ | hinlna.spice, the top level with the well junctions and the wiring between blocks, and the script that copies the kit's well diodes without their series resistance |
| layout/ | Magic Tcl scripts of the drawn blocks, and the deep n-well test cell |
| benches/ | ngspice testbenches, one per measurement |
| meas/ | Python measurement code that the benches' post scripts call |
| tests/ | pytest, with the decks it simulates in tests/cases/, the planted faults in tests/faults/ and the measurement-code mutations in tests/mutations/ |
| signoff/ | the sign-off configurations of the macro and of each drawn block, the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, linearity, design notes and PNG plots |

The pins, conditions and blocks are described in doc/datasheet.rst.
