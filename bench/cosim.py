import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "pll_ctrl_cosim.so"
WRAPPER = ROOT / "rtl" / "pll_ctrl_cosim.sv"

# PACKING

# Vectors in d_cosim's order (Verilator's, which mk/rtl.mk checks), fields from the most significant bit.
# A field is (port, msb, lsb), with msb None for a one-bit port.
INPUTS = [
    ("in_codes", [("test_coarse", 4, 0), ("test_div", 4, 0), ("test_track", 8, 0), ("test_gear", None, None),
                  ("test_lock", None, None)]),
    ("in_port", [("ref_d", None, None), ("fb", None, None), ("rst_n", None, None), ("early", None, None),
                 ("amp_high", None, None), ("wr", None, None), ("addr", 2, 0), ("wdata", 7, 0), ("ack", 4, 0),
                 ("test_load", None, None)]),
    ("in_state", [("test_fraction", 11, 0), ("test_residue", 11, 0)]),
]
OUTPUTS = [
    ("out_loop", [("div_rst", None, None), ("div_pre", 4, 0), ("coarse", 4, 0), ("prop_en", 3, 0),
                  ("lock", None, None), ("status", 3, 0), ("amp", 3, 0), ("settle_n", None, None)]),
    ("out_mode", [("en_osc", None, None), ("mux_rst_n", None, None), ("off", None, None), ("sel", 2, 0),
                  ("pden", 2, 0), ("rdata", 7, 0)]),
] + [(f"out_track{word}", [("track", 32 * word + 31, 32 * word)]) for word in reversed(range(8))]

TEST_FIELDS = (("test_coarse", 5), ("test_track", 9), ("test_fraction", 12), ("test_residue", 12),
               ("test_gear", 1), ("test_lock", 1), ("test_div", 5))


def field_bits(port, msb, lsb):
    if msb is None:
        return [port]
    return [f"{port}{bit}" for bit in range(msb, lsb - 1, -1)]


def vector_bits(vectors):
    """Every vector's bit names, most significant first."""
    return {vector: [bit for field in fields for bit in field_bits(*field)] for vector, fields in vectors}


def input_bits():
    return [bit for bits in vector_bits(INPUTS).values() for bit in bits]


def output_bits():
    return [bit for bits in vector_bits(OUTPUTS).values() for bit in bits]


def vl_data():
    """The port lines vlnggen writes for this packing, in order."""
    lines = []
    for vector, bits in vector_bits(INPUTS + OUTPUTS).items():
        width = len(bits)
        size = "" if width > 16 else "16" if width > 8 else "8"
        lines.append(f"VL_DATA({size},{vector},{width - 1},0)")
    return lines


# WRAPPER CHECK

PORT = re.compile(r"\b(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)")
DECLARATION = re.compile(r"^\s*logic\s*(?:\[(\d+):(\d+)\])?\s*([\w\s,]+);", re.M)
ASSIGN = re.compile(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", re.S)
TERM = re.compile(r"^(\w+)(?:\[(\d+):(\d+)\])?$")


def declared_widths(text):
    widths = {}
    text = re.sub(r"//[^\n]*", "", text)
    for match in list(PORT.finditer(text)) + list(DECLARATION.finditer(text)):
        width = int(match[1]) - int(match[2]) + 1 if match[1] else 1
        for name in match[3].split(","):
            widths[name.strip()] = width
    return widths


def side_bits(side, widths):
    """The (signal, bit) pairs of one side of an assign, most significant first."""
    side = side.strip()
    terms = [term.strip() for term in side[1:-1].split(",")] if side.startswith("{") else [side]
    bits = []
    for term in terms:
        match = TERM.match(term)
        if not match or match[1] not in widths:
            raise ValueError(f"cannot read '{term}' in the cosim wrapper")
        msb, lsb = (int(match[2]), int(match[3])) if match[2] else (widths[match[1]] - 1, 0)
        bits += [(match[1], bit) for bit in range(msb, lsb - 1, -1)]
    return bits


def wrapper_map(text):
    """{(vector, bit): (signal, bit)} from the wrapper's assign statements."""
    text = re.sub(r"//[^\n]*", "", text)
    widths = declared_widths(text)
    vectors = {vector for vector, _ in INPUTS + OUTPUTS}
    mapping = {}
    for left, right in ASSIGN.findall(text):
        left_bits, right_bits = side_bits(left, widths), side_bits(right, widths)
        if len(left_bits) != len(right_bits):
            raise ValueError(f"widths differ in 'assign {left} = {right}'")
        for a, b in zip(left_bits, right_bits):
            vector_side, port_side = (a, b) if a[0] in vectors else (b, a)
            mapping[vector_side] = port_side
    return mapping


def check(text=None):
    """Raises ValueError unless the wrapper packs every bit where this module expects it."""
    text = WRAPPER.read_text() if text is None else text
    mapping = wrapper_map(text)
    widths = declared_widths(text)
    for vector, bits in vector_bits(INPUTS + OUTPUTS).items():
        if widths.get(vector) != len(bits):
            raise ValueError(f"{vector} is {widths.get(vector)} bits in the wrapper, {len(bits)} here")
        for position, name in enumerate(bits):
            index = len(bits) - 1 - position
            signal, bit = mapping.get((vector, index), (None, None))
            found = None if signal is None else signal if widths[signal] == 1 else f"{signal}{bit}"
            if found != name:
                raise ValueError(f"{vector}[{index}] carries {found} in the wrapper, {name} here")


# INSTANCE

def wrap(nodes, width=12):
    return "\n+ ".join(" ".join(nodes[start:start + width]) for start in range(0, len(nodes), width))


def instance(name, connections, delay="400p"):
    """The d_cosim instance of pll_ctrl and the tie-offs it needs, as netlist lines.
    connections maps port bit names to digital nodes, or to "1" and "0" for constants."""
    check()
    inputs, outputs = input_bits(), output_bits()
    unknown = sorted(set(connections) - set(inputs) - set(outputs))
    if unknown:
        raise KeyError(f"no such pll_ctrl port bit: {', '.join(unknown)}")
    one, zero = f"{name}_cosim_one", f"{name}_cosim_zero"
    input_nodes = [{"1": one, "0": zero}.get(connections.get(bit, "0"), connections.get(bit, "0")) for bit in inputs]
    for bit in outputs:
        if connections.get(bit) in ("1", "0"):
            raise ValueError(f"output {bit} cannot be tied to a constant")
    output_nodes = [connections.get(bit, f"{name}_{bit}") for bit in outputs]
    return (f"a{name} [{wrap(input_nodes)}]\n+ [{wrap(output_nodes)}] {name}_cosim\n"
            f'.model {name}_cosim d_cosim simulation="{LIBRARY}" delay={delay}\n'
            f"a{name}_one {one} {name}_cosim_pullup\n.model {name}_cosim_pullup d_pullup load=1f\n"
            f"a{name}_zero {zero} {name}_cosim_pulldown\n.model {name}_cosim_pulldown d_pulldown load=1f\n")


def test_load(coarse, track, fraction, residue, gear, lock, div):
    """Test load values as constant connections, with test_load itself high."""
    values = dict(zip((field for field, _ in TEST_FIELDS), (coarse, track, fraction, residue, gear, lock, div)))
    bits = {"test_load": "1"}
    for field, width in TEST_FIELDS:
        value = int(values[field])
        if not 0 <= value < 1 << width:
            raise ValueError(f"{field} = {value} does not fit {width} bits")
        if field == "test_track" and value > 256:
            raise ValueError(f"{field} = {value} is past the bank")
        if width == 1:
            bits[field] = str(value)
        else:
            bits.update({f"{field}{bit}": str(value >> bit & 1) for bit in range(width)})
    return bits
