"""XSPICE netlists that drive the Verilog-A oscillator from digital control lines."""

GATE_DELAY = 1e-12
BRIDGE_EDGE = 100e-12
TRACK_UNITS = 256
PROP_UNITS = 8


def bus(names, width=100):
    lines, line = [], ""
    for name in names:
        if len(line) + len(name) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + name
    return "\n".join(lines + [line])


def thermometer_bits(prefix, units, lines):
    """Gates that turn a thermometer code of units lines into its binary count, least significant bit first.

    Bit b of the count is set in every run of 2^b codes that starts at an odd multiple of 2^b, so it is the OR
    of terms "line s-1 on and line e-1 off" over those runs. A code that is not a thermometer gives a wrong count.
    """
    gates, bits = [], []
    width = units.bit_length()
    for bit in range(width):
        size = 1 << bit
        terms = []
        for start in range(size, units + 1, 2 * size):
            end = start + size
            node = f"{prefix}{bit}_{start}"
            if end > units:
                gates.append(f"a{node} {lines[start - 1]} {node} osc_count_buffer")
            else:
                gates.append(f"a{node} [{lines[start - 1]} ~{lines[end - 1]}] {node} osc_count_and")
            terms.append(node)
        if len(terms) == 1:
            bits.append(terms[0])
        else:
            gates.append(f"a{prefix}{bit} [{bus(terms)}]\n+ {prefix}{bit} osc_count_or")
            bits.append(f"{prefix}{bit}")
    return gates, bits


def digital_oscillator(name="osc_model_digital", core="osc_model_core"):
    """A core of model/osc_model.sp with digital control lines: the tracking units on are counted in gates and reach
    the tank as binary levels, and each proportional line reaches it as a level of its own."""
    track = [f"track{unit}" for unit in range(TRACK_UNITS)]
    prop = [f"prop{unit}" for unit in range(PROP_UNITS)]
    coarse = [f"coarse{bit}" for bit in range(5)]
    ports = ["en"] + coarse + track + prop + ["clk_fb", "clk_hs", "vdda", "vss"]
    track_gates, track_bits = thermometer_bits("count_track", TRACK_UNITS, track)
    digital = ["en"] + coarse + track_bits + prop
    analog = ["a_en"] + [f"a_{name}" for name in coarse] + [f"a_track{bit}" for bit in range(len(track_bits))]
    analog += [f"a_{name}" for name in prop]

    lines = [f".subckt {name}" + bus(ports),
             "+ l_tank=1n c_fixed=2.4p c_coarse0=8f c_coarse1=16f c_coarse2=32f c_coarse3=64f c_coarse4=128f",
             "+ c_track=0.27f c_prop=0.135f push=0 vdda_nom=1.8 vlogic=1.8 phase=0 sharpness=60 smooth=0.5 edge_cap=1p",
             "", "* UNITS ON",
             "* The logic drives the tracking bank as a thermometer code, so it is counted from its boundaries. The",
             "* proportional lines are no thermometer code inside the window, where a late decision turns off lines",
             "* from the bottom."]
    lines += track_gates
    for kind in ("buffer", "and", "or"):
        lines.append(f".model osc_count_{kind} d_{kind} rise_delay={GATE_DELAY:.0e} fall_delay={GATE_DELAY:.0e} input_load=1f")
    lines += ["", "* LEVELS",
              f"alevels [{bus(digital)}]\n+ [{bus(analog)}] osc_count_level",
              f".model osc_count_level dac_bridge out_low=0 out_high={{vlogic}} out_undef={{vlogic/2}} input_load=1f"
              f" t_rise={BRIDGE_EDGE:.0e} t_fall={BRIDGE_EDGE:.0e}",
              "* Binary weights into the tracking sum and equal ones into the proportional sum, and one unit to vss,",
              "* so each node sits at vlogic times the units on over 2^bits or over the lines plus one."]
    for bit in range(len(track_bits)):
        lines.append(f"rtrack{bit} a_track{bit} track_sum {64e3 / 2 ** bit:.6g}")
    lines.append("rtrack_ground track_sum vss 64k")
    lines += [f"r{name} a_{name} prop_sum 64k" for name in prop] + ["rprop_ground prop_sum vss 64k"]
    lines += ["",
              f"xcore a_en {' '.join('a_' + bit for bit in coarse)} track_sum prop_sum clk_fb clk_hs vdda vss {core}",
              f"+ track_weight={2 ** len(track_bits)} prop_weight={PROP_UNITS + 1}",
              "+ l_tank={l_tank} c_fixed={c_fixed} c_coarse0={c_coarse0} c_coarse1={c_coarse1}",
              "+ c_coarse2={c_coarse2} c_coarse3={c_coarse3} c_coarse4={c_coarse4} c_track={c_track} c_prop={c_prop}",
              "+ push={push} vdda_nom={vdda_nom} vlogic={vlogic} phase={phase} sharpness={sharpness} smooth={smooth}\n+ edge_cap={edge_cap}",
              f".ends {name}", ""]
    return "\n".join(lines)
