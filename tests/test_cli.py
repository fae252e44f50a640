import pytest

from conftest import command_line, figures, refused


@pytest.mark.parametrize(
    "module, arguments, names",
    [
        ("ac", ["{ac_real.raw}"], {"gain_db", "s11_db"}),
        ("noise", ["{pad3.raw}"], {"nf_db"}),
        ("tone", ["2.44e9={tone_2440.raw}"], {"gain_2440_db", "gain_min_db"}),
        (
            "loop",
            ["{loop_v.raw}", "{loop_i.raw}"],
            {"phase_margin_deg", "gain_margin_db", "unity_crossings", "phase_crossings"},
        ),
        ("settle", ["wake", "{wake.raw}", "--edge", "1e-6"], {"wake_us", "power_mw", "current_ma"}),
        ("settle", ["startup", "{startup.raw}", "--edge", "1e-6"], {"settle_us"}),
        ("pd", ["{pd.raw}"], {"supply_ua"}),
        (
            "twotone",
            ["{twotone_cubic.raw}", "--tones", "2.43e9,2.45e9", "--frame", "100e-9", "--settle", "5e-9"],
            {"tone_dbm", "gain_db", "im3_2410_dbc", "im3_2470_dbc", "iip3_2410_dbm", "iip3_2470_dbm", "iip3_dbm"},
        ),
        (
            "linearity",
            ["--frequency", "2.44e9", "--frame", "25e-9", "--settle", "10e-9", "--reference", "{linearity_m60.raw}",
             "{linearity_m30.raw}"],
            {"reference_dbm", "reference_gain_db", "tone_m30_dbm", "input_current_m30_ua", "gain_change_m30_db",
             "phase_change_m30_deg", "change_m30_db", "change_angle_m30_deg", "iip3_m30_dbm"},
        ),
    ],
)
def test_module_runs_from_the_command_line(runs, tmp_path, module, arguments, names):
    directory, _ = runs
    good = [argument.replace("{", f"{directory}/").replace("}", "") for argument in arguments]
    assert set(figures(command_line(module, *good))) == names

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    bad = [argument.split("{")[0] + str(empty) if "{" in argument else argument for argument in arguments]
    assert "empty file" in refused(command_line(module, *bad))
