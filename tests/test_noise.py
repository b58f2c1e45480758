from pathlib import Path

import numpy as np
import pytest

from cacus import noise
from cacus.rawfile import read_ascii_raw
from cacus.waves import WaveError

CASES = Path(__file__).parent / "cases"
GAIN = 10.0


def write_raw(path, densities, frequency=(20.0, 200.0, 2000.0, 8000.0), total_scale=1.0):
    """An ASCII raw file of a noise1 plot; densities are input-referred, per device name."""
    frequency = np.array(frequency)
    total = np.sqrt(sum(np.full_like(frequency, value) ** 2 for value in densities.values()))
    vectors = {"frequency": frequency, "inoise_spectrum": total * total_scale,
               "onoise_spectrum": GAIN * total * total_scale}
    for name, value in densities.items():
        vectors[f"onoise_{name}"] = np.full_like(frequency, GAIN * value)
        vectors[f"onoise_{name}_flicker"] = np.full_like(frequency, GAIN * value)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(frequency)):
        for index, values in enumerate(vectors.values()):
            lines.append((f" {point}" if index == 0 else "") + f"\t{values[point]:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def test_known_white_noise(tmp_path):
    write_raw(tmp_path / "noise.raw", {"n.xcore.xvi.xmp1.nsg13_lv_pmos": 1e-7})
    groups = noise.contributions(read_ascii_raw(tmp_path / "noise.raw"), 20.0, 8000.0)
    assert groups["pair"] == pytest.approx(1e-7 * np.sqrt(7980.0), rel=1e-6)


def test_groups_and_the_left_out_switches(tmp_path, capsys):
    write_raw(tmp_path / "noise.raw", {
        "n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-8,
        "n.xint.xsinkp1.nsg13_lv_nmos": 4e-8,
        "n.xcore.xdac.xswp.nsg13_lv_pmos": 1e-6,
        "rsp": 1e-9,
    })
    write_raw(tmp_path / "noise_side.raw", {"n.xcore.xdac.xunit1.nsg13_lv_pmos": 1e-12,
                                            "n.xbias.xdiodepd.nsg13_lv_pmos": 1e-12})
    assert noise.main(["noise", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vin_uvrms"]) == pytest.approx(5e-2 * np.sqrt(7980.0), rel=1e-4)
    assert float(printed["vin_sinks_uvrms"]) == pytest.approx(4e-2 * np.sqrt(7980.0), rel=1e-4)
    assert float(printed["vin_dac_switches_uvrms"]) == pytest.approx(np.sqrt(7980.0), rel=1e-4)


def test_dumped_dither_unit_is_its_own_group(tmp_path, capsys):
    # split: pair 3, dither unit 4; on one side: dither unit 50, dac sources and bias near zero; in nV/rtHz
    write_raw(tmp_path / "noise.raw", {
        "n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9,
        "n.xcore.xdac.xunitd.nsg13_lv_pmos": 4e-9,
    })
    write_raw(tmp_path / "noise_side.raw", {
        "n.xcore.xdac.xunit1.nsg13_lv_pmos": 1e-15,
        "n.xbias.xdiodepd.nsg13_lv_pmos": 1e-15,
        "n.xcore.xdac.xunitd.nsg13_lv_pmos": 50e-9,
    })
    assert noise.main(["noise", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    band = 1e-3 * np.sqrt(7980.0)
    assert float(printed["vin_dither_uvrms"]) == pytest.approx(4 * band, rel=1e-4)
    assert float(printed["vin_uvrms"]) == pytest.approx(5 * band, rel=1e-4)


def test_dac_sources_come_from_the_state_on_one_side(tmp_path, capsys):
    # split: pair 3, dac 12 and dac bias 7 (common mode, replaced), switches 100 (left out)
    # on one side: dac 4, dac bias 12, switch 5, pair 9; in nV/rtHz
    write_raw(tmp_path / "noise.raw", {
        "n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9,
        "n.xcore.xdac.xunit1.nsg13_lv_pmos": 12e-9,
        "n.xbias.xreplicas.xsinkpd.nsg13_lv_nmos": 7e-9,
        "n.xcore.xdac.xswp.nsg13_lv_pmos": 100e-9,
    })
    write_raw(tmp_path / "noise_side.raw", {
        "n.xcore.xvi.xmp1.nsg13_lv_pmos": 9e-9,
        "n.xcore.xdac.xunit1.nsg13_lv_pmos": 4e-9,
        "n.xbias.xreplicas.xsinkpd.nsg13_lv_nmos": 12e-9,
        "n.xcore.xdac.xswn.nsg13_lv_pmos": 5e-9,
    })
    assert noise.main(["noise", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    band = np.sqrt(7980.0) * 1e-3
    assert float(printed["vin_uvrms"]) == pytest.approx(13 * band, rel=1e-4)
    assert float(printed["vin_dac_split_uvrms"]) == pytest.approx(np.sqrt(9 + 144 + 49) * band, rel=1e-4)
    assert float(printed["vin_dac_on_side_uvrms"]) == pytest.approx(np.sqrt(81 + 16 + 144 + 25) * band,
                                                                    rel=1e-4)
    assert float(printed["vin_dac_sources_uvrms"]) == pytest.approx(4 * band, rel=1e-4)
    assert float(printed["vin_dac_current_uvrms"]) == pytest.approx(np.sqrt(16 + 144) * band, rel=1e-4)
    assert float(printed["vin_dac_on_side_pair_uvrms"]) == pytest.approx(9 * band, rel=1e-4)


def test_side_state_without_dac_noise_fails(tmp_path, capsys):
    write_raw(tmp_path / "noise.raw", {"n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9})
    write_raw(tmp_path / "noise_side.raw", {"n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9})
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "no dac noise" in capsys.readouterr().err


def test_side_state_without_dac_bias_noise_fails(tmp_path, capsys):
    write_raw(tmp_path / "noise.raw", {"n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9})
    write_raw(tmp_path / "noise_side.raw", {"n.xcore.xdac.xunit1.nsg13_lv_pmos": 3e-9})
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "no dac_bias noise" in capsys.readouterr().err


def test_missing_side_state_fails(tmp_path, capsys):
    write_raw(tmp_path / "noise.raw", {"n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9})
    assert noise.main(["noise", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "noise_side.raw" in error and "no such file" in error


def test_garbled_side_state_fails(tmp_path, capsys):
    write_raw(tmp_path / "noise.raw", {"n.xcore.xvi.xmp1.nsg13_lv_pmos": 3e-9})
    (tmp_path / "noise_side.raw").write_text((CASES / "garbled_noise.raw").read_text())
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_band_edges(tmp_path):
    write_raw(tmp_path / "noise.raw", {"n.xint.xloadp.nsg13_lv_pmos": 1e-7},
              frequency=(10.0, 20.0, 2000.0, 8000.0, 20000.0))
    groups = noise.contributions(read_ascii_raw(tmp_path / "noise.raw"), 20.0, 8000.0)
    assert groups["loads"] == pytest.approx(1e-7 * np.sqrt(7980.0), rel=1e-6)


def test_devices_that_miss_the_total_fail(tmp_path):
    write_raw(tmp_path / "noise.raw", {"n.xint.xloadp.nsg13_lv_pmos": 1e-7}, total_scale=2.0)
    with pytest.raises(WaveError, match="add to"):
        noise.contributions(read_ascii_raw(tmp_path / "noise.raw"), 20.0, 8000.0)


def test_unknown_device_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", {"n.xspare.xm1.nsg13_lv_nmos": 1e-7})
    with pytest.raises(WaveError, match="no group"):
        noise.contributions(read_ascii_raw(tmp_path / "noise.raw"), 20.0, 8000.0)


def test_garbled_file_fails():
    with pytest.raises(WaveError, match="garbled"):
        read_ascii_raw(CASES / "garbled_noise.raw")


def test_missing_file_fails(tmp_path, capsys):
    assert noise.main(["noise", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err
