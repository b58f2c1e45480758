import pytest

from cacus import headroom
from cacus.waves import WaveError

NETLIST = """
.subckt cacus_integrator vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc
Xsinkp1 sinkp1 vbns vssa vssa sg13_lv_nmos w=900u l=10u
Xsinkp2 foldp vbns sinkp1 vssa sg13_lv_nmos w=900u l=10u
Xcasp outp vbnc foldp vssa sg13_lv_nmos w=100u l=10u  ; cascode
Xloadp dp vcmfb vdda vdda sg13_lv_pmos w=110u l=10u
Xlcasp outp vbplc dp vdda sg13_lv_pmos
+ w=14u l=1u
Xcint outp outn cap_cmim w=57.9u l=57.9u
.ends cacus_integrator
.subckt cacus_dac vdda vssa d db foldp foldn vbpd vbpc
Xunit1 src vbpd vdda vdda sg13_lv_pmos w=4u l=20u
Xcas1 com vbpc src vdda sg13_lv_pmos w=2u l=1u
Xswn foldn gn com com sg13_lv_pmos w=2u l=0.13u
Xswp foldp gp com com sg13_lv_pmos w=2u l=0.13u
Xinvdn gn d vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends cacus_dac
.subckt cacus_core vdda vssa d db foldp foldn vbpd vbpc
Xdac vdda vssa d db foldp foldn vbpd vbpc cacus_dac
.ends cacus_core
"""

TOP = ["xcore vdda vssa d db foldp foldn vbpd vbpc cacus_core",
       "xint vdda vssa foldp foldn outp outn vcmfb vbns vbnc vbpl vbplc cacus_integrator",
       "xw_outp outp vssa cparasitic c=8f"]


def devices():
    return headroom.flatten(TOP, headroom.read_subcircuits(headroom.logical_lines(NETLIST)))


def test_flatten_maps_nets_through_the_hierarchy():
    found = devices()
    assert found["xint.xsinkp2"] == ("nmos", ["foldp", "vbns", "xint.sinkp1", "vssa"])
    assert found["xcore.xdac.xcas1"] == ("pmos", ["xcore.xdac.com", "vbpc", "xcore.xdac.src", "vdda"])
    assert found["xint.xlcasp"][1][1] == "vbplc"
    assert len(found) == 10


def test_groups_and_the_stack_top():
    chosen = headroom.judged(devices())
    assert chosen == {
        "xint.xsinkp2": "sinks", "xint.xcasp": "folding_cascodes", "xint.xloadp": "loads",
        "xint.xlcasp": "load_cascodes", "xcore.xdac.xunit1": "dac_units", "xcore.xdac.xcas1": "dac_cascodes",
        "xcore.xdac.xswn": "steering_switch", "xcore.xdac.xswp": "steering_switch",
    }


def test_extracted_core_nets_are_grouped_alike():
    assert headroom.role("xcore.x12", "pmos", ["xcore.xdac_comd", "vbpc", "xcore.xdac_srcd", "vdda"]) == "dither_cascode"
    assert headroom.role("xcore.x3", "pmos", ["xcore.xdac_src", "vbpd", "vdda", "vdda"]) == "dac_units"
    assert headroom.role("xcore.x4", "pmos", ["vdda", "vdda", "vdda", "vdda"]) is None


def test_extracted_units_listed_either_way_round_are_all_judged():
    found = {
        "xcore.x1": ("pmos", ["vdda", "vbp", "xcore.xvi_s", "vdda"]),
        "xcore.x24": ("pmos", ["xcore.xvi_s", "vbp", "vdda", "vdda"]),
        "xcore.x8": ("pmos", ["xcore.xdac_src", "vbpd", "vdda", "vdda"]),
        "xcore.x19": ("pmos", ["vdda", "vbpd", "xcore.xdac_src", "vdda"]),
        "xcore.x11": ("pmos", ["xcore.xdac_com", "vbpc", "xcore.xdac_src", "vdda"]),
        "xcore.x20": ("pmos", ["xcore.xdac_src", "vbpc", "xcore.xdac_com", "vdda"]),
    }
    assert headroom.judged(found) == {
        "xcore.x1": "vi_tail", "xcore.x24": "vi_tail", "xcore.x8": "dac_units", "xcore.x19": "dac_units",
        "xcore.x11": "dac_cascodes", "xcore.x20": "dac_cascodes",
    }


def test_unknown_device_fails():
    with pytest.raises(WaveError, match="no group"):
        headroom.role("xcore.xdac.xnew", "nmos", ["foldp", "vbn", "vssa", "vssa"])
    with pytest.raises(WaveError, match="no group"):
        headroom.role("xother.xm1", "nmos", ["a", "b", "vssa", "vssa"])


def test_missing_cell_fails():
    with pytest.raises(WaveError, match="no subcircuit cacus_gm2"):
        headroom.flatten(["xgm2 vdda vssa order2 outp outn ip2 in2 vbn cacus_gm2"], {})


HELD = {"first_v1": 0.16, "second_v1": 0.17, "second_v2": 0.14}
CHOSEN = {"xint.xsinkp2": "sinks", "xcore.xdac.xswn": "steering_switch", "xcore.xdac.xswp": "steering_switch"}


def run_text(states, values, held=None):
    """A log as ngspice prints it: values[(state, path)] = (vds, vdss, ids)."""
    lines = []
    for index, (order2, v1, v2, _, _) in enumerate(states):
        lines.append(f"state {index}")
        reached = held.get(index, (v1, v2)) if held else (v1, v2)
        lines.append(f"held {index} {reached[0]:.6e} {reached[1]:.6e}")
        for path in CHOSEN:
            kind = "nmos" if "sink" in path else "pmos"
            for name, value in zip(headroom.QUANTITIES, values[index, path]):
                lines.append(f"@n.{path}.nsg13_lv_{kind}[{name}] = {value:.6e}")
    return "\n".join(lines) + "\n"


def test_margins_known_answer():
    states = headroom.states(HELD)[:2]
    values = {}
    for index in range(2):
        values[index, "xint.xsinkp2"] = (0.20 - 0.01 * index, 0.125, 23e-6)
        values[index, "xcore.xdac.xswn"] = (0.30, 0.10, 8e-6 if index == 0 else 1e-12)
        values[index, "xcore.xdac.xswp"] = (-0.02, 0.10, 1e-12 if index == 0 else 8e-6)
    margins = headroom.read_run(run_text(states, values), CHOSEN, states)
    assert margins[0, "xint.xsinkp2"] == pytest.approx(0.075)
    assert margins[1, "xint.xsinkp2"] == pytest.approx(0.065)
    # the off switch is left out; the on one keeps vds - vdss, whatever the sign of vds
    assert (0, "xcore.xdac.xswp") not in margins
    assert margins[0, "xcore.xdac.xswn"] == pytest.approx(0.20)
    assert margins[1, "xcore.xdac.xswp"] == pytest.approx(-0.08)


def test_missing_value_fails():
    states = headroom.states(HELD)[:1]
    values = {(0, path): (0.3, 0.1, 1e-6) for path in CHOSEN}
    text = "\n".join(line for line in run_text(states, values).splitlines() if "xsinkp2.nsg13_lv_nmos[vdss]" not in line)
    with pytest.raises(WaveError, match="no vdss of n.xint.xsinkp2"):
        headroom.read_run(text, CHOSEN, states)


def test_garbled_value_fails():
    states = headroom.states(HELD)[:1]
    values = {(0, path): (0.3, 0.1, 1e-6) for path in CHOSEN}
    for garbled in ("nan(ind)", "nan"):
        text = run_text(states, values).replace("= 3.000000e-01", f"= {garbled}", 1)
        with pytest.raises(WaveError, match="unreadable"):
            headroom.read_run(text, CHOSEN, states)


def test_state_not_held_fails():
    states = headroom.states(HELD)[:1]
    values = {(0, path): (0.3, 0.1, 1e-6) for path in CHOSEN}
    with pytest.raises(WaveError, match="held v1"):
        headroom.read_run(run_text(states, values, held={0: (0.155, 0.0)}), CHOSEN, states)
    with pytest.raises(WaveError, match="no held outputs"):
        headroom.read_run("state 0\n", CHOSEN, states)


def test_figures_take_the_smallest_and_skip_idle_second_order_blocks():
    states = headroom.states(HELD)
    first = 0
    second = next(index for index, state in enumerate(states) if state[0])
    groups = headroom.FIRST_ORDER_GROUPS + headroom.SECOND_ORDER_GROUPS
    chosen = {f"x.{group}": group for group in groups}
    margins = {(index, path): 0.2 for index in (first, second) for path in chosen}
    margins[first, "x.sinks"] = 0.04
    margins[second, "x.load_cascodes"] = 0.06
    # an idle second-order block in first-order mode is not judged
    margins[first, "x.int2_loads"] = -0.5
    results, places = headroom.figures(margins, chosen, states)
    assert results["headroom_mv"] == pytest.approx(40.0)
    assert results["headroom_first_mv"] == pytest.approx(40.0)
    assert results["headroom_second_mv"] == pytest.approx(60.0)
    assert results["int2_loads_mv"] == pytest.approx(200.0)
    assert places["all"][2] == "x.sinks"
    del margins[second, "x.gm2_tails"]
    with pytest.raises(WaveError, match="gm2_tails"):
        headroom.figures(margins, chosen, states)


def test_states_cover_both_signs_and_sides():
    states = headroom.states(HELD)
    assert len(states) == 20
    first = [state for state in states if not state[0]]
    assert sorted((state[1], state[3]) for state in first) == [(-0.16, 0), (-0.16, 1), (0.16, 0), (0.16, 1)]
    second = {state[1:] for state in states if state[0]}
    assert (-0.17, 0.14, 1, 0) in second and (0.17, -0.14, 0, 1) in second


def test_held_parameters_read_from_the_deck():
    lines = headroom.logical_lines(".param first_v1=0.1611 second_v1=0.1677\n.param second_v2=0.1423 order2=0\n")
    assert headroom.held_parameters(lines) == {"first_v1": 0.1611, "second_v1": 0.1677, "second_v2": 0.1423}
    with pytest.raises(WaveError, match="second_v2"):
        headroom.held_parameters(headroom.logical_lines(".param first_v1=0.1611 second_v1=0.1677\n"))
