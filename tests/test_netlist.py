from pathlib import Path

import numpy as np
import pytest

from cacus import noise
from cacus.netlist import core_role, subcircuit_devices
from cacus.rawfile import read_ascii_raw
from cacus.waves import WaveError
from test_noise import write_raw

EXTRACTED = """\
.subckt cacus_core vdda vssa inp inn d db dd ddb dump foldp foldn vbp vbpd vbpc
X0 vdda vdda vdda vdda sg13_lv_pmos w=10u l=5u
X1 xvi_s inp foldn xvi_s sg13_lv_pmos w=10u l=10u
X2 xvi_mid1 inp xvi_s xvi_s sg13_lv_pmos w=12.2u l=6u
X3 foldn xdac_gn xdac_com xdac_com sg13_lv_pmos w=2u l=0.13u
X4 xdac_src vbpd vdda vdda sg13_lv_pmos w=4u l=10u
X5 xvi_s vbp vdda vdda sg13_lv_pmos w=10u l=5u
X6 vdda vbpd xdac_srcd vdda sg13_lv_pmos w=4u l=20u
X7 xdac_srcd vbpc xdac_comd vdda sg13_lv_pmos w=4u l=1u
X8 vssa xdac_gdump xdac_comd xdac_comd sg13_lv_pmos w=0.5u l=0.13u
X9 xdac_gdn dd vssa vssa sg13_lv_nmos w=0.5u l=0.13u
X10 xdac_com vbpc xdac_src vdda sg13_lv_pmos w=4u l=1u
.ends cacus_core
.subckt cacus_integrator vdda vssa foldp foldn outp outn vcmfb vbn vbnc vbpc
X0 foldp vbn vssa vssa sg13_lv_nmos w=900u l=10u
.ends cacus_integrator
"""


def test_roles_of_the_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    devices = subcircuit_devices(tmp_path / "cells.spice", "cacus_core")
    roles = {name: core_role(nets) for name, nets in devices.items()}
    assert roles == {"x0": "dummies", "x1": "pair", "x2": "compensation", "x3": "dac_switches",
                     "x4": "dac", "x5": "tail", "x6": "dither", "x7": "dither", "x8": "dither",
                     "x9": "dither", "x10": "dac"}


def test_a_schematic_core_has_no_devices_of_its_own(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cacus_core vdda vssa\nXvi vdda a b cacus_vi\n.ends\n")
    assert subcircuit_devices(tmp_path / "cells.spice", "cacus_core") == {}


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    with pytest.raises(WaveError, match="no subcircuit"):
        subcircuit_devices(tmp_path / "cells.spice", "cacus_dac")


def test_garbled_device_line_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt cacus_core vdda\nX0 vdda sg13_lv_pmos\n.ends\n")
    with pytest.raises(WaveError, match="garbled"):
        subcircuit_devices(tmp_path / "cells.spice", "cacus_core")


def test_device_of_no_known_role_fails():
    with pytest.raises(WaveError, match="no group"):
        core_role(["foldp", "vcmfb", "vdda", "vdda"])


def test_noise_of_the_extracted_core_by_role(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    core = subcircuit_devices(tmp_path / "cells.spice", "cacus_core")
    write_raw(tmp_path / "noise.raw", {
        "n.xcore.x1.nsg13_lv_pmos": 3e-8,
        "n.xcore.x2.nsg13_lv_pmos": 4e-8,
        "n.xcore.x3.nsg13_lv_pmos": 1e-6,
    })
    groups = noise.contributions(read_ascii_raw(tmp_path / "noise.raw"), 20.0, 8000.0, core)
    band = np.sqrt(7980.0)
    assert groups["pair"] == pytest.approx(3e-8 * band, rel=1e-6)
    assert groups["compensation"] == pytest.approx(4e-8 * band, rel=1e-6)
    assert groups["dac_switches"] == pytest.approx(1e-6 * band, rel=1e-6)


def test_extracted_device_without_its_netlist_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", {"n.xcore.x7.nsg13_lv_pmos": 3e-8})
    write_raw(tmp_path / "noise_side.raw", {"n.xcore.x7.nsg13_lv_pmos": 3e-8})
    with pytest.raises(WaveError, match="not in the extracted core"):
        noise.contributions(read_ascii_raw(tmp_path / "noise.raw"), 20.0, 8000.0)
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert noise.main(["noise", str(tmp_path)]) == 1
