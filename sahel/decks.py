"""Deck pieces shared by the command benches"""

import pathlib
import re

from . import mismatch, spice

CIRCUITS = pathlib.Path(__file__).resolve().parents[1] / "circuits"

# vctrl window of the loop; the logic keeps the lock point inside it
WINDOW = (0.22, 0.43)
LOCK_POINTS = {25: 0.2725, 50: 0.325, 75: 0.3775}
SWEEP_VCTRL = (0.22, 0.2725, 0.325, 0.3775, 0.43)

F_REF = 250e6
DIVIDER_SELECT = {10: (0, 0), 12: (1, 0), 14: (0, 1)}

# One phase's sampler: the gates of the two 200-fin switches of a differential
# sub-ADC, and 100 um of clock route (see the output buffer's section)
SAMPLER = """Nsmp_{name} vmid {node} vmid 0 nmos_lvt l=20n nfin=400 asej={{400*fin_area}} adej={{400*fin_area}} psej={{400*fin_edge+end_edge}} pdej={{400*fin_edge+end_edge}}
Csmp_{name} {node} 0 {{20f*wire_scale}}
"""

# Whole load of one sampler with its route at tt, for load steps between phases
SAMPLER_LOAD = 30.6e-15


def bits(code, width=3):
    return [(code >> index) & 1 for index in range(width)]


def code_sources(prefix, code, supply="vdd"):
    lines = []
    for index, bit in enumerate(bits(code)):
        level = f"{{{supply}}}" if bit else "0"
        lines.append(f"V{prefix}{index} {prefix}{index} 0 {level}")
    return "\n".join(lines) + "\n"


def ring_loads(prefix="", scales=None):
    """Output and divider buffers on the eight ring nodes, each node loaded alike.

    The output buffer inverts, so clk0 comes from n4, clk90 from n6 and so on.
    scales maps a clock name to a factor on its sampler load.
    """
    scales = dict(scales or {})
    text = []
    for node in range(8):
        net = f"{prefix}n{node}"
        if node % 2 == 0:
            name = f"clk{((node + 4) % 8) * 45}"
            clock = f"{prefix}{name}"
            text.append(f"Xob{node} {net} {clock} vdd 0 obuf")
            text.append(SAMPLER.format(name=f"ob{node}", node=clock).strip())
            scale = scales.pop(name, 1.0)
            if scale != 1.0:
                text.append(f"Cstep_ob{node} {clock} 0 {(scale - 1) * SAMPLER_LOAD:.4e}")
        else:
            text.append(f"Xobd{node} {net} vdd 0 obuf_dummy")
        if node == 0:
            text.append(f"Xdb0 {net} {prefix}dclk vdd 0 divbuf")
        else:
            text.append(f"Xdbd{node} {net} vdd 0 divbuf_dummy")
    if scales:
        raise ValueError(f"no sampler on {', '.join(scales)}")
    return "\n".join(text) + "\n"


def block_nodes(cell):
    """Every net of a block's devices, as (ports, inner nets), supplies aside."""
    import pathlib
    path = pathlib.Path(__file__).resolve().parents[1] / "circuits" / f"{cell}.sp"
    ports, nets, inside = [], set(), False
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        kind = words[0][0].lower()
        count = {"n": 4, "r": 2, "c": 2}.get(kind)
        if count is None:
            raise ValueError(f"{cell}: cannot read the nets of {words[0]}")
        nets.update(words[1:1 + count])
    if not ports:
        raise ValueError(f"no subcircuit {cell} in {path}")
    nets -= {"vss", "vdd", "0"}
    return sorted(nets & set(ports)), sorted(nets - set(ports))


# SPICE scale suffixes that the netlists use
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
            "meg": 1e6, "g": 1e9}

# The loop filter's elements: series resistor and capacitor, and the capacitor
# across them, each with the corner scale that the netlist must apply to it
FILTER_ELEMENTS = (("Rz", "res_scale"), ("C1", "cap_scale"), ("C2", "cap_scale"))


def spice_number(text):
    """A SPICE number with an optional scale suffix, as 25p or 4.0k."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def filter_passives(path=None):
    """Nominal R, C1 and C2 of the loop filter, read from its netlist.

    The model takes the filter from the netlist that the transistor runs use, so
    that the two cannot differ. Each element must read {VALUE*SCALE} with the
    resistor scaled by res_scale and the capacitors by cap_scale.
    """
    path = pathlib.Path(path) if path else CIRCUITS / "lf.sp"
    values, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lf"
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and words[0] in dict(FILTER_ELEMENTS):
            if words[0] in values:
                raise ValueError(f"{path}: {words[0]} appears twice in the loop filter")
            scale = dict(FILTER_ELEMENTS)[words[0]]
            match = re.fullmatch(r"\{([^*{}]+)\*" + scale + r"\}", "".join(words[3:]))
            if len(words) < 4 or match is None:
                raise ValueError(f"{path}: {words[0]} should read {{VALUE*{scale}}}: "
                                 f"{line.strip()!r}")
            values[words[0]] = spice_number(match.group(1))
    missing = [name for name, _ in FILTER_ELEMENTS if name not in values]
    if missing:
        raise ValueError(f"{path}: the loop filter lf has no {', '.join(missing)}")
    return tuple(values[name] for name, _ in FILTER_ELEMENTS)


# Share of vreg on the ring's floor-current gate (its 30k over 80k divider)
RING_BIAS_SHARE = 80.0 / 110.0


def ring_bias_ic(path, vreg):
    """.ic for the ring's filtered bias tap, which a transient operating point leaves empty.

    The tap's 10 pF charges through 22 kOhm, so a deck that starts it at zero runs
    the ring at less than half its current for hundreds of nanoseconds.
    """
    return f".ic v({path}.vbias)={vreg * RING_BIAS_SHARE:.6f}\n"


# Level of the ring's high nodes in reset, as a share of vreg (0.32 V of 0.553 V at ff)
RING_HIGH_SHARE = 0.58


def ring_reset_ic(prefix, vreg):
    """.ic of the eight ring nodes at the state that ring_rst holds at time zero.

    The reset devices pull n4 to n7 low, so n1 to n3 sit at the ring's high rail
    and n0 low. At ff and -20 C the trim deck found no plain operating point with
    KLU or Sparse 1.3 at five of six vctrl values without these seeds, and with
    them converged with KLU at all six. The ring is still in reset when the
    transient starts, so the nodes settle to their own levels within picoseconds.
    """
    high = vreg * RING_HIGH_SHARE
    levels = {0: 0.0, 1: high, 2: high, 3: high, 4: 0.0, 5: 0.0, 6: 0.0, 7: 0.0}
    return ".ic " + " ".join(f"v({prefix}n{node})={level:.6f}"
                             for node, level in levels.items()) + "\n"


def state_ic(state, path, ports):
    """.ic line for a block state; ports maps a port name to its net outside the block."""
    values = []
    for node, value in sorted(state.items()):
        net = ports[node] if node in ports else f"{path}.{node}"
        values.append(f"v({net})={value:.6f}")
    return ".ic " + " ".join(values) + "\n"


def divider_ic(path):
    """A legal start state for the counter, whose outputs float while its clock is low."""
    return (f".ic v({path}.q1b)={{vdd}} v({path}.q2)=0 v({path}.q3b)={{vdd}} "
            f"v({path}.q4)=0\n")


def ldo_states(corner, folder, currents, supply, temp=None, name="ldo_states", seed=None):
    """Regulator operating points at DC load currents: vreg and every inner node.

    With a seed, every device of the regulator carries its threshold offset.
    Where gmin and source stepping both fail, the deck is run again with every
    node of the regulator seeded from a start-up transient at the first current.
    """
    deck = spice.header(corner, "regulator operating points", temp=temp, supply=supply)
    deck += f"Vsup vdd 0 {supply}\nVfast fast 0 0\nXldo vreg fast vdd 0 ldo\n"
    deck += f"Iload vreg 0 {currents[0]}\n"
    deck += "@SEEDS@.control\nset num_threads=1\noption numdgt=10\n"
    for index, current in enumerate(currents):
        deck += f"alter Iload dc = {current}\nop\necho \"state {index}\"\nprint all\n"
    deck += ".endc\n.end\n"
    if seed is not None:
        deck, _ = mismatch.vary(deck, seed, ("ldo",))
    # KLU found no operating point of the regulator at tt, ss or ff, and each failed
    # attempt took about 13 s of CPU before Sparse 1.3 solved it in 1.5 s
    try:
        result = spice.run(deck.replace("@SEEDS@", ""), folder, name, sparse_first=True)
    except spice.OperatingPointError:
        print(f"  {name}: seeding the regulator from a start-up transient", flush=True)
        start = ldo_start_state(deck, folder, f"{name}_seed", supply, currents[0])
        seeds = " ".join(f"v({node})={value:.6f}" for node, value in start.items())
        result = spice.run(deck.replace("@SEEDS@", f".nodeset {seeds}\n"), folder, name,
                           sparse_first=True)
    states = ldo_parse_states(result.log)
    if len(states) != len(currents) or any("vreg" not in state for state in states):
        raise spice.SimulationError(f"{name}: regulator operating points were not all printed")
    return states


def ldo_parse_states(log):
    """Node voltages printed after each 'state N' line of an operating-point log."""
    import re
    states, index = [], None
    node = re.compile(r"^(xldo\.[a-z0-9_]+|vreg)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in log.splitlines():
        if line.startswith("state "):
            index = int(line.split()[1])
            states.append({})
            continue
        match = node.match(line.strip())
        if match and index is not None:
            key = match.group(1).lower()
            states[index][key.removeprefix("xldo.")] = float(match.group(2))
    return states


# Start-up seed: fast is held high so that the filter follows the reference, and
# the load is a resistor, because a current sink drives an unstarted rail negative
LDO_SEED_NS = 1000.0


def ldo_start_state(deck, folder, name, supply, current):
    """Every regulator node at the end of a supply ramp, from an operating-point deck.

    The deck's supply, fast and load lines are replaced by a ramp, fast held high
    and a resistor that draws the current at 0.55 V.
    """
    lines = []
    for line in deck.replace("@SEEDS@", "").splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "vsup":
            line = f"Vsup vdd 0 pwl(0 0 10n {supply})"
        elif word == "vfast":
            line = f"Vfast fast 0 pwl(0 0 10n {supply})"
        elif word == "iload":
            line = f"Rload vreg 0 {0.55 / current:.6g}"
        elif word == ".control":
            break
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text += f".tran 0.5n {LDO_SEED_NS}n 0 0.5n\n"
    text += spice.control([], waves=["all"], wave_file=f"{name}.txt")
    spice.run(text.replace(spice.OPTRAN, ""), folder, name, stop_time=LDO_SEED_NS * 1e-9)
    return ldo_last_point(pathlib.Path(folder) / f"{name}.txt")


def ldo_last_point(path):
    """Regulator node voltages on the last row of a 'wrdata ... all' file."""
    rows = pathlib.Path(path).read_text().split("\n")
    rows = [row.split() for row in rows if row.strip()]
    if len(rows) < 3:
        raise spice.SimulationError(f"{path}: fewer than two waveform rows")
    names, last = rows[0], rows[-1]
    if len(names) != len(last):
        raise spice.SimulationError(f"{path}: {len(names)} names for {len(last)} values")
    values = {}
    for key, value in zip(names, last):
        key = key.lower()
        if key.startswith("xldo.") or key == "vreg":
            values[key] = float(value)
    if "vreg" not in values:
        raise spice.SimulationError(f"{path}: no vreg column")
    return values


def ldo_ic(state, prefix="x"):
    """.ic values that start the regulator in the given state, inside an instance path."""
    values = []
    for name, value in state.items():
        if name == "vreg":
            continue
        values.append(f"v({prefix}{name})={value:.6f}")
    return " ".join(values)


def oscillator(corner, band, vctrl_steps, step_ns, supply, temp=None,
               start_ns=1.0, max_step_ps=2.0, title="oscillator", wave_file="waves.txt",
               extra_waves=(), vreg=None, regulator=None, sampler_scales=None, reltol=None):
    """Ring, output buffers and divider buffer, with vctrl stepped through a source resistance.

    The counter behind the divider buffer is left out: it hangs on the buffer's
    output, not on the ring. In band 5 at ff and -20 C (Sparse 1.3 and KLU runs of
    the ring_b5 deck, 13.5 ns) the five frequencies and ring currents agreed within
    1e-5 with and without it, and the run without it took 47% less CPU. The deck
    keeps the node shunt of the whole loop deck, so that the regulator is loaded
    as it is there.

    The ring rail comes either from a source at 'vreg' volts (the regulator's DC
    output at the ring's load) or, with 'regulator' set to a regulator state, from
    the transistor regulator started in that state. Returns the deck and its stop
    time in seconds. Run it with nudge set to the first vctrl level.
    """
    stop_ns = start_ns + step_ns * len(vctrl_steps)
    points = [f"0 {spice.NUDGE}", f"{start_ns + step_ns}n {spice.NUDGE}"]
    for index, level in enumerate(vctrl_steps[1:], start=1):
        begin = start_ns + index * step_ns
        points.append(f"{begin + 0.02:.3f}n {level}")
        points.append(f"{begin + step_ns:.3f}n {level}")
    deck = spice.header(corner, title, divider=True, temp=temp, supply=supply)
    if reltol is not None:
        deck += f".options reltol={reltol}\n"
    deck += f".param vsup={supply}\n"
    deck += "Vsup vdd 0 {vsup}\nVmid vmid 0 {vsup/2}\n"
    deck += "Vrst rst 0 PWL(0 {vsup} 50p {vsup} 70p 0)\n"
    deck += f"Vctrl vset 0 PWL({' '.join(points)})\nRctrl vset vctrl 1k\n"
    deck += code_sources("band", band, "vsup")
    if regulator is not None:
        deck += "Vfast fast 0 0\nXldo vldo fast vdd 0 ldo\nVring vldo vreg 0\n"
        deck += f".ic v(vldo)={regulator['vreg']:.6f} {ldo_ic(regulator, 'xldo.')}\n"
        deck += ring_bias_ic("xring", regulator["vreg"])
        deck += ring_reset_ic("", regulator["vreg"])
    elif vreg is not None:
        deck += f"Vreg vsrc 0 {vreg:.6f}\nRring vsrc vldo 0.5\nVring vldo vreg 0\n"
        deck += ring_bias_ic("xring", vreg)
        deck += ring_reset_ic("", vreg)
    else:
        raise ValueError("oscillator needs a vreg level or a regulator state")
    deck += "Xring vctrl band0 band1 band2 rst n0 n1 n2 n3 n4 n5 n6 n7 vreg 0 ring\n"
    deck += ring_loads(scales=sampler_scales)
    deck += f".tran {max_step_ps}p {stop_ns}n 0 {max_step_ps}p\n"
    deck += spice.control([], waves=["v(n0)", "v(n4)", "i(Vsup)", "i(Vring)", "v(vreg)",
                                     *extra_waves], wave_file=wave_file)
    return deck, stop_ns * 1e-9


def step_currents(waves, start_ns, step_ns, count):
    """Mean ring current over the second half of each vctrl step."""
    import numpy as np
    time = waves["time"]
    currents = []
    for index in range(count):
        begin = (start_ns + (index + 0.3) * step_ns) * 1e-9
        end = (start_ns + (index + 1) * step_ns) * 1e-9
        inside = (time >= begin) & (time <= end)
        span = time[inside]
        currents.append(float(np.trapezoid(waves["i(Vring)"][inside], span) / (span[-1] - span[0])))
    return currents


def step_frequencies(waves, start_ns, step_ns, count):
    """Frequency of n0 over the second half of each vctrl step."""
    from . import measure
    edges = n0_crossings(waves)
    frequencies = []
    for index in range(count):
        begin = (start_ns + (index + 0.3) * step_ns) * 1e-9
        end = (start_ns + (index + 1) * step_ns) * 1e-9
        inside = edges[(edges > begin) & (edges < end)]
        if inside.size == 2:
            # The slowest band at 0.22 V, ss, -20 C and 0.665 V runs near 1.3 GHz,
            # which leaves two edges in the 1.75 ns window: one whole period
            frequencies.append(1.0 / (inside[1] - inside[0]))
            continue
        frequencies.append(measure.period_and_frequency(inside)[1])
    return frequencies


def n0_crossings(waves):
    """Differential zero crossings of n0 against n4 (rising edges of clk0)."""
    from . import measure
    time = waves["time"]
    difference = waves["v(n0)"] - waves["v(n4)"]
    return measure.crossings(time, difference, 0.0, "rise")


CLOCKS = ("clk0", "clk90", "clk180", "clk270")


def output_phases(waves, level):
    """Rising and falling edges of the four output phases."""
    from . import measure
    return {clock: (measure.crossings(waves["time"], waves[f"v({clock})"], level, "rise"),
                    measure.crossings(waves["time"], waves[f"v({clock})"], level, "fall"))
            for clock in CLOCKS}


# The sampler's switch turns off on the falling edge of its phase

def sampler_turn_off(corner, folder, supply=None, temp=None, name="sampler"):
    """Gate level at which one phase's sampler switch turns off, with its source and drain at vmid.

    The switch's channel current at 1 mV across it is swept against its gate, and
    the level is the extrapolated threshold of that curve (measure.turn_off_level).
    """
    from . import measure
    supply = corner.vdd if supply is None else supply
    deck = spice.header(corner, "sampler switch turn-off", temp=temp, supply=supply)
    deck += f"Vmid vmid 0 {supply / 2:.6f}\nVdrain drain 0 {supply / 2 + 1e-3:.6f}\n"
    deck += f"Vgate gate 0 {supply:.6f}\n"
    deck += SAMPLER.format(name="switch", node="gate").replace(
        "Nsmp_switch vmid gate vmid", "Nsmp_switch drain gate vmid").strip() + "\n"
    deck += f".dc Vgate 0.2 {supply:.4f} 0.001\n"
    deck += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
             "option numdgt=10\nrun\nlet channel = -i(Vdrain)\n"
             f"wrdata {name}.txt channel\n.endc\n.end\n")
    deck = deck.replace(spice.SOLVER, "klu")
    result = spice.run(deck, folder / name, name)
    waves = result.waveform(f"{name}.txt")
    gate = waves.get("v(v-sweep)", waves.get("v-sweep"))
    if gate is None or "channel" not in waves:
        raise spice.SimulationError(f"{name}: the sweep wrote {', '.join(waves)}")
    return measure.turn_off_level(gate, waves["channel"])
