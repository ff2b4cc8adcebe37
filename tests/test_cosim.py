import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import cosim  # noqa: E402


def device_nodes(text):
    """Input and output node lists of the a-device line of an instance."""
    device = re.search(r"^a\w+ \[(.*?)\]\s*\[(.*?)\]", text.replace("\n+ ", " "), re.M | re.S)
    return device[1].split(), device[2].split()


# PACKING

def test_the_wrapper_packs_as_the_table_says():
    cosim.check()


def test_the_build_checks_the_same_port_order():
    make = (ROOT / "mk" / "rtl.mk").read_text()
    ports = re.search(r"RTL_COSIM_PORTS := (.*?)\n\n", make, re.S)[1]
    assert ports.replace("\\\n", " ").split() == cosim.vl_data()


def test_known_positions_of_inputs_and_outputs():
    inputs, outputs = cosim.input_bits(), cosim.output_bits()
    assert len(inputs) == 68 and len(outputs) == 298
    # in_codes comes first: test_coarse[4:0], test_div[4:0], test_track[8:0], test_gear, test_lock
    assert inputs[:5] == [f"test_coarse{bit}" for bit in range(4, -1, -1)]
    assert inputs[10] == "test_track8" and inputs[19:21] == ["test_gear", "test_lock"]
    assert inputs[21:26] == ["ref_d", "fb", "rst_n", "early", "amp_high"]
    assert inputs[44] == "test_fraction11" and inputs[-1] == "test_residue0"
    assert outputs[:2] == ["div_rst", "div_pre4"]
    assert outputs[11:15] == ["prop_en3", "prop_en2", "prop_en1", "prop_en0"]
    assert outputs[20:25] == ["amp3", "amp2", "amp1", "amp0", "settle_n"]
    assert outputs[25:28] == ["en_osc", "mux_rst_n", "off"]
    assert outputs[42] == "track255" and outputs[-1] == "track0"


def test_instance_places_each_node_and_ties_the_rest():
    text = cosim.instance("ctl", {"ref_d": "ref", "rst_n": "reset", "wdata3": "1", "lock": "locked", "track0": "t0"})
    inputs, outputs = device_nodes(text)
    assert len(inputs) == 68 and len(outputs) == 298
    assert inputs[21] == "ref" and inputs[23] == "reset"
    assert inputs[cosim.input_bits().index("wdata3")] == "ctl_cosim_one"
    assert inputs[22] == "ctl_cosim_zero"
    assert outputs[cosim.output_bits().index("lock")] == "locked" and outputs[-1] == "t0"
    assert outputs[0] == "ctl_div_rst"
    assert "d_pullup" in text and "d_pulldown" in text and str(cosim.LIBRARY) in text


def test_test_load_bits():
    bits = cosim.test_load(coarse=21, track=256, fraction=0x801, residue=3, gear=1, lock=0, div=28)
    assert bits["test_load"] == "1"
    assert [bits[f"test_coarse{bit}"] for bit in range(5)] == list("10101")
    assert bits["test_track8"] == "1" and bits["test_track0"] == "0"
    assert bits["test_fraction11"] == "1" and bits["test_fraction0"] == "1" and bits["test_fraction1"] == "0"
    assert bits["test_residue1"] == "1" and bits["test_residue11"] == "0"
    assert bits["test_gear"] == "1" and bits["test_lock"] == "0"
    assert len(bits) == 1 + 5 + 9 + 12 + 12 + 1 + 1 + 5


@pytest.mark.parametrize("values", [dict(track=257), dict(fraction=4096), dict(residue=4096), dict(coarse=32),
                                    dict(fraction=-1)])
def test_test_load_refuses_values_past_their_field(values):
    arguments = dict(coarse=16, track=128, fraction=0, residue=0, gear=0, lock=1, div=28) | values
    with pytest.raises(ValueError):
        cosim.test_load(**arguments)


# ERRORS

def test_a_swapped_bit_in_the_wrapper_is_caught():
    text = cosim.WRAPPER.read_text()
    swapped = text.replace("{ref_d, fb, rst_n", "{ref_d, rst_n, fb", 1)
    assert swapped != text
    with pytest.raises(ValueError, match="in_port"):
        cosim.check(swapped)


@pytest.mark.parametrize("fields, swapped", [("lock, status[3:0]", "status[3:0], lock"),
                                             ("coarse[4:0], prop_en[3:0]", "prop_en[3:0], coarse[4:0]"),
                                             ("amp[3:0], settle_n", "settle_n, amp[3:0]")])
def test_a_swapped_output_field_is_caught(fields, swapped):
    text = cosim.WRAPPER.read_text()
    changed = text.replace(fields, swapped, 1)
    assert changed != text
    with pytest.raises(ValueError, match="out_loop"):
        cosim.check(changed)


def test_a_resized_vector_is_caught():
    text = cosim.WRAPPER.read_text().replace("[16:0] out_mode", "[17:0] out_mode", 1)
    assert text != cosim.WRAPPER.read_text()
    with pytest.raises(ValueError):
        cosim.check(text)


def test_an_unknown_port_name_raises():
    with pytest.raises(KeyError, match="refd"):
        cosim.instance("ctl", {"refd": "ref"})


def test_an_output_tied_to_a_constant_raises():
    with pytest.raises(ValueError):
        cosim.instance("ctl", {"lock": "1"})


# RESET TEST OUTPUT

def test_the_reset_count_is_read_from_its_line():
    import reset
    output = "start-up, address 0: 2 unknown output bits\ntest load, address 0: 1 unknown output bits\nunknowns = 3\n"
    assert reset.parse(output) == 3


@pytest.mark.parametrize("output", ["", "unknowns = \n", "unknowns = 2\nunknowns = 0\n", "unknowns=0\n",
                                    "vvp: error: no such file\n"])
def test_a_missing_or_garbled_reset_count_raises(output):
    import reset
    with pytest.raises(reset.ResetTestError):
        reset.parse(output)
