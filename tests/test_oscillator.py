import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import common  # noqa: E402
import oscillator  # noqa: E402

TRACK, PROP = oscillator.TRACK_UNITS, oscillator.PROP_UNITS
PORTS = (["ind_p", "ind_n", "ct", "outp", "outn", "en"] + oscillator.COARSE + oscillator.TRACK + oscillator.PROP
         + ["pbias", "vdda", "vss"])
JUNCTION = "ad=0.12 as=0.12 pd=1.4 ps=1.4"


def unit(control, plate, length, ad="0.12"):
    return [f"X{plate}_n {plate} {control} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad={ad} as=0.12 pd=1.4 ps=1.4",
            f"X{plate}_p vdda {control} {plate} vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {JUNCTION}",
            f"X{plate}_vp {plate} ind_p {plate} vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} {JUNCTION}",
            f"X{plate}_vn {plate} ind_n {plate} vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} {JUNCTION}",
            f"C{plate} {plate} vss 1f",
            f"C{control} {control} vss 0.5f"]


def made_up(changes=()):
    """A flat vco in Magic's style: every unit drawn alike, one capacitor from each plate and control to ground, a
    pair and a fixed capacitor outside the banks, and these exceptions:
    - tracking unit 0 has a drain junction of 1.40 in place of 0.12, so the mean of its group of 128 is 0.13;
    - tracking unit 129 has its pull-down drawn mirrored, with 0.5 on the ground side and 0.2 on the plate side;
    - 2 fF join the plates of units 0 and 1 (one group) and 3 fF those of units 127 and 128 (two groups)."""
    lines = [".subckt vco " + " ".join(PORTS)]
    for index in range(TRACK):
        lines += unit(f"track{index}", f"tplate{index}", 0.31, ad="1.40" if index == 0 else "0.12")
    lines[1 + 129 * 6] = ("Xtplate129_n vss track129 tplate129 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.5 as=0.2 "
                          "pd=1.4 ps=1.4")
    for index in range(PROP):
        lines += unit(f"prop{index}", f"pplate{index}", 0.19)
    lines += ["Xpair ind_p ind_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15",
              "Xfix ind_p ind_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18",
              "Xcoarse_sw xcoarse_plate0_p xcoarse_gate0 xcoarse_plate0_n vss sky130_fd_pr__nfet_01v8 w=25 l=0.15",
              "Cjoin tplate0 tplate1 2f",
              "Cacross tplate127 tplate128 3f",
              "Rout outp ind_p sky130_fd_pr__res_generic_m4 w=2 l=60",
              ".ends vco"]
    text = "\n".join(lines) + "\n"
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def element_lines(text, prefix):
    return [oscillator.Element(line) for line in oscillator.joined_lines(text) if line.lower().startswith(prefix)]


def capacitance(text, a, b):
    return sum(oscillator.number(element.value) for element in element_lines(text, "c") if set(element.nodes) == {a, b})


# FLATTENING AND UNITS

def test_made_up_netlist_gives_every_unit():
    ports, elements = oscillator.flat_vco(made_up())
    found = oscillator.units(elements)
    assert ports == PORTS
    assert len(found) == TRACK + PROP
    assert found["track7"].plate == "tplate7" and len(found["track7"].devices) == 4
    assert {element.name for element in found["prop3"].capacitors} == {"Cpplate3", "Cprop3"}


def test_schematic_flattens_to_every_unit_with_magic_names():
    ports, elements = oscillator.flat_vco((common.ROOT / "spice" / "vco.sp").read_text())
    found = oscillator.units(elements)
    assert len(found) == 264
    assert found["track187"].plate == "xrow11_xunit11_plate"
    assert found["prop3"].plate == "xprop3_plate"
    assert all(len(member.devices) == 4 for member in found.values())
    nets = {node for element in elements for node in element.nodes}
    assert {"xcoarse_gate0", "xcoarse_plate4_n", "tail_gate"} <= nets


# MERGE

def test_binary_groups_carry_m_mean_junctions_and_summed_capacitors():
    text = oscillator.binary_vco(made_up())
    devices = element_lines(text, "x")
    first = [element for element in devices if element.name.startswith("xtrack_group0_")]
    assert len(first) == 4
    assert all(element.parameters["m"] == "128" for element in first)
    pull_down = next(element for element in first if element.nodes[1:] == ["track_group0", "vss", "vss"])
    assert float(pull_down.parameters["ad"]) == pytest.approx(0.13)
    assert float(pull_down.parameters["as"]) == pytest.approx(0.12)
    ones = [element for element in devices if element.name.startswith(("xtrack_group7_", "xtrack_group8_"))]
    assert len(ones) == 8 and all(element.parameters["m"] == "1" for element in ones)
    assert {element.parameters["m"] for element in devices if element.name.startswith("xprop_group0_")} == {"4"}
    # plates and controls summed, the capacitor inside a group dropped, the one across two groups kept
    assert capacitance(text, "track_group0_plate", "vss") == pytest.approx(128e-15)
    assert capacitance(text, "track_group2", "vss") == pytest.approx(32 * 0.5e-15)
    assert capacitance(text, "track_group0_plate", "track_group1_plate") == pytest.approx(3e-15)
    assert not any("tplate" in line for line in text.splitlines())
    # the rest of the cell as drawn
    for line in ("Xpair ind_p ind_n vss vss", "Xfix ind_p ind_n sky130_fd_pr__cap_mim_m3_1", "Rout outp ind_p"):
        assert line in text


def test_binary_cell_takes_the_groups_in_place_of_the_units():
    text = oscillator.binary_vco(made_up())
    ports = oscillator.joined_lines(text)[0].split()[2:]
    assert ports == (PORTS[:11] + oscillator.TRACK_GROUPS + oscillator.PROP_GROUPS + ["pbias", "vdda", "vss"])


def test_mirrored_unit_merges_with_its_junctions_swapped_back():
    text = oscillator.binary_vco(made_up())
    group = [element for element in element_lines(text, "x") if element.name.startswith("xtrack_group1_")]
    assert len(group) == 4 and {element.parameters["m"] for element in group} == {"64"}
    pull_down = next(element for element in group if element.nodes[1:] == ["track_group1", "vss", "vss"])
    assert pull_down.nodes[0] == "track_group1_plate"
    assert float(pull_down.parameters["ad"]) == pytest.approx((63 * 0.12 + 0.2) / 64)
    assert float(pull_down.parameters["as"]) == pytest.approx((63 * 0.12 + 0.5) / 64)


def test_window_merges_below_and_above_and_keeps_the_units_between():
    text = oscillator.windowed_vco(made_up(), 4, 8)
    devices = element_lines(text, "x")
    assert {element.parameters["m"] for element in devices if element.name.startswith("xtrack_on_")} == {"4"}
    assert {element.parameters["m"] for element in devices if element.name.startswith("xtrack_off_")} == {"248"}
    assert all(f"Xtplate{index}_vp" in text for index in range(4, 8))
    assert "Xtplate8_vp" not in text and "Xpplate0_vp" in text
    assert capacitance(text, "track_off_plate", "vss") == pytest.approx(248e-15)
    assert capacitance(text, "track_on_plate", "vss") == pytest.approx(4e-15)
    pull_down = next(element for element in devices if element.name.startswith("xtrack_on_") and "vdda" not in element.nodes
                     and "track0" in element.nodes)
    assert float(pull_down.parameters["ad"]) == pytest.approx((1.40 + 3 * 0.12) / 4)
    assert oscillator.joined_lines(text)[0].split()[2:] == PORTS


def test_window_outside_the_bank_fails():
    with pytest.raises(ValueError, match="outside"):
        oscillator.windowed_vco(made_up(), 8, 257)


def test_unit_reaching_a_foreign_net_fails():
    text = made_up([("Xtplate5_vp tplate5 ind_p tplate5 vss", "Xtplate5_vp tplate5 ind_p tplate5 sub_x")])
    with pytest.raises(ValueError, match="reaches beyond its unit"):
        oscillator.binary_vco(text)


def test_unit_driving_a_second_plate_fails():
    text = made_up([("Xtplate9_p vdda track9 tplate9 vdda", "Xtplate9_p vdda track9 other vdda")])
    with pytest.raises(ValueError, match="2 plates"):
        oscillator.binary_vco(text)


def test_missing_unit_fails():
    lines = [line for line in made_up().splitlines()
             if line.startswith(".subckt") or ("tplate200" not in line and "track200 " not in line)]
    with pytest.raises(ValueError, match="track200 drives 0 devices"):
        oscillator.binary_vco("\n".join(lines) + "\n")


def test_unit_drawn_unlike_its_group_fails():
    text = made_up([("Xtplate40_vn tplate40 ind_n tplate40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.31",
                     "Xtplate40_vn tplate40 ind_n tplate40 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.31")])
    with pytest.raises(ValueError, match="not drawn like"):
        oscillator.binary_vco(text)


def test_resistor_on_a_plate_fails():
    text = made_up([("Ctplate11 tplate11 vss 1f", "Rtplate11 tplate11 vss 1k")])
    with pytest.raises(ValueError, match="resistor"):
        oscillator.binary_vco(text)


def test_netlist_without_a_vco_fails():
    with pytest.raises(ValueError, match="no vco subcircuit"):
        oscillator.binary_vco(made_up().replace(".subckt vco ", ".subckt vco_copy "))


def test_schematic_merges_into_the_binary_groups():
    text = oscillator.binary_vco((common.ROOT / "spice" / "vco.sp").read_text())
    devices = element_lines(text, "x")
    sizes = {}
    for element in devices:
        found = re.match(r"x(track|prop)_group(\d)_", element.name)
        if found:
            sizes.setdefault((found[1], int(found[2])), set()).add(element.parameters["m"])
    assert sizes[("track", 0)] == {"128"} and sizes[("track", 8)] == {"1"} and sizes[("prop", 0)] == {"4"}
    assert len(sizes) == 13
    assert "xxcoarse_xsw4" in text and "xtail ct tail_gate vdda vdda" in text


# NUMBERS

@pytest.mark.parametrize("text, value", [("4e-18", 4e-18), ("1.5f", 1.5e-15), ("2meg", 2e6), ("0.3m", 3e-4),
                                         ("12", 12.0), ("1pF", 1e-12)])
def test_numbers_take_their_scale(text, value):
    assert oscillator.number(text) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(ValueError):
        oscillator.number("{2*c}")


# CODES

@pytest.mark.parametrize("code, groups", [
    (0, [0, 0, 0, 0, 0, 0, 0, 0, 0]),
    (1, [0, 0, 0, 0, 0, 0, 0, 1, 0]),
    (129, [1, 0, 0, 0, 0, 0, 0, 1, 0]),
    (255, [1, 1, 1, 1, 1, 1, 1, 1, 0]),
    (256, [1, 1, 1, 1, 1, 1, 1, 1, 1]),
])
def test_tracking_codes_switch_their_groups(code, groups):
    assert oscillator.group_codes(code, oscillator.TRACK_SIZES) == groups
    assert sum(size * on for size, on in zip(oscillator.TRACK_SIZES, groups)) == code


@pytest.mark.parametrize("code", [-1, 257])
def test_tracking_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        oscillator.group_codes(code, oscillator.TRACK_SIZES)


def test_proportional_codes_switch_their_groups():
    assert oscillator.group_codes(5, oscillator.PROP_SIZES) == [1, 0, 1, 0]
    assert oscillator.group_codes(8, oscillator.PROP_SIZES) == [1, 1, 1, 1]
    with pytest.raises(ValueError):
        oscillator.group_codes(9, oscillator.PROP_SIZES)


def source_level(line, **codes):
    """A group source's level in units of vddd, its ngspice expression evaluated in Python."""
    expression = re.search(r"\{vddd\*(.*)\}$", line)[1]
    expression = re.sub(r"^\(\((\w+)\)>=(\d+) \? 1 : (.*)\)$", r"(1 if \1>=\2 else \3)", expression)
    return eval(expression, {"floor": lambda value: value // 1, **codes})


@pytest.mark.parametrize("code_t, code_p", [(0, 0), (1, 8), (129, 3), (255, 7), (256, 4), (170, 5)])
def test_group_sources_follow_the_codes(code_t, code_p):
    lines = oscillator.group_sources()
    levels = [source_level(line, code_t=code_t, code_p=code_p) for line in lines]
    assert [line.split()[1] for line in lines] == oscillator.TRACK_GROUPS + oscillator.PROP_GROUPS
    assert levels == (oscillator.group_codes(code_t, oscillator.TRACK_SIZES)
                      + oscillator.group_codes(code_p, oscillator.PROP_SIZES))


# DECK LINES

def test_binary_core_connects_the_groups():
    core = oscillator.core_lines(binary=True)[2]
    words = core.replace("\n+", " ").split()
    assert words[-1] == "vco_binary"
    assert words[7:12] == oscillator.COARSE
    assert words[12:25] == oscillator.TRACK_GROUPS + oscillator.PROP_GROUPS
    assert words[25:28] == ["pbias", "vdda_osc", "vss"]
    sources = oscillator.supply_lines(binary=True)
    assert not any(line.startswith("vtrack0 ") for line in sources)
    assert sum(line.startswith(("vtrack_group", "vprop_group")) for line in sources) == 13


def test_receivers_take_the_schematics_input_stages():
    lines = oscillator.receiver_lines()
    assert lines[:len(oscillator.driver_lines())] == oscillator.driver_lines()
    assert "xpost_div2 clk_hs vss post_d2 post_run0 vddd vss postdiv_first" in lines
    assert "xmux_c0n clk_hs mux_c0n vddd vss outmux_inv wn=4.5 wp=7.8" in lines
    assert "xmux_c0p mux_c0n mux_c0p vddd vss outmux_inv wn=1.5 wp=3.9" in lines
    assert "cmux_w_clk_hs clk_hs vss 3f" in lines and "cpost_w_input clk_hs vss 3f" in lines
    assert not any(line.split()[-1] in ("postdiv", "outmux") for line in lines if line[0] in "xX")


def schematics():
    return "".join((common.ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in ("postdiv", "outmux"))


def test_receivers_fail_on_a_load_they_do_not_carry():
    text = schematics().replace("Cw_clk_hs clk_hs vss 3f", "Cw_clk_hs clk_hs vss 3f\nCextra clk_hs vss 1f")
    with pytest.raises(ValueError, match="Cextra|cextra"):
        oscillator.receiver_lines(text)
    text = schematics().replace("Cw_clk_hs clk_hs vss 3f", "Cw_clk_hs clk_hs vss 3f\nCextra c0n vss 1f")
    with pytest.raises(ValueError, match="c0n"):
        oscillator.receiver_lines(text)


def test_receivers_fail_without_their_cells():
    with pytest.raises(ValueError, match="no outmux"):
        oscillator.receiver_lines((common.ROOT / "spice" / "postdiv.sp").read_text())
    with pytest.raises(ValueError, match="xc0d"):
        oscillator.receiver_lines(schematics().replace("Xc0d c0n", "Xc0q c0n"))


def test_bank_path_of_the_binary_cell_is_flat():
    assert oscillator.bank_path(oscillator.binary_vco(made_up()), "vco_binary") == "xvco.xcoarse_"


# FINGERS

FINGERS = """.subckt cell ct vdda tail_gate ind_p ind_n vss
X1 ct tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=11 l=0.35 ad=1.5 as=2.0 pd=11 ps=12
X2 vdda tail_gate ct vdda sky130_fd_pr__pfet_01v8 w=11 l=0.35 ad=3.0 as=1.0 pd=14 ps=10
X3 ct tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=11 l=0.35 ad=1.0 as=2.0 pd=11 ps=12 m=2
X4 ind_p ind_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.7 as=0.8 pd=5 ps=6
X5 ind_p ind_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.7 as=0.8 pd=5 ps=6
X6 ind_n ind_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.7 as=0.8 pd=5 ps=6
X7 ind_p ind_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18
X8 ind_p ind_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18
C9 ct vss 2f
.ends cell
"""


def merged_devices(text):
    return {element.name: element for element in element_lines(text, "x")}


def test_fingers_merge_with_their_totals():
    merged = oscillator.fingers_merged(FINGERS)
    devices = merged_devices(merged)
    assert set(devices) == {"X1", "X4", "X5", "X6", "X7", "X8"}
    tail = devices["X1"]
    assert tail.nodes == ["ct", "tail_gate", "vdda", "vdda"]
    assert float(tail.parameters["m"]) == 4
    # X2 is drawn mirrored: ct carries 1.5 + 1.0 + 1.0 twice, vdda 2.0 + 3.0 + 2.0 twice, over 4 devices
    assert float(tail.parameters["ad"]) == pytest.approx(4.5 / 4)
    assert float(tail.parameters["as"]) == pytest.approx(9.0 / 4)
    assert float(tail.parameters["pd"]) == pytest.approx(43 / 4)
    assert float(tail.parameters["ps"]) == pytest.approx(50 / 4)
    assert float(devices["X4"].parameters["m"]) == 1 and float(devices["X6"].parameters["m"]) == 1
    assert "C9 ct vss 2f" in merged and merged.count("sky130_fd_pr__cap_mim_m3_1") == 2
    assert merged.startswith(".subckt cell ") and merged.rstrip().endswith(".ends cell")


def test_fingers_merge_keeps_the_units_of_the_binary_cell():
    merged = oscillator.fingers_merged(oscillator.binary_vco(made_up()))
    before = sum(float(element.parameters.get("m", 1)) for element in element_lines(oscillator.binary_vco(made_up()), "x")
                 if oscillator.MOS.match(element.cell))
    after = sum(float(element.parameters.get("m", 1)) for element in element_lines(merged, "x")
                if oscillator.MOS.match(element.cell))
    assert after == before


def test_fingers_merge_refuses_a_garbled_line():
    with pytest.raises(ValueError):
        oscillator.fingers_merged(FINGERS.replace("X4 ind_p ind_n vss vss", "X4 ind_p ind_n vss"))
    with pytest.raises(ValueError):
        oscillator.fingers_merged(FINGERS.replace("ad=0.7", "ad=wide", 1))
    with pytest.raises(ValueError, match="pd"):
        oscillator.fingers_merged(FINGERS.replace("ad=3.0 as=1.0 pd=14 ps=10", "ad=3.0 as=1.0 pd=14"))
