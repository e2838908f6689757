"""Loop noise sources from simulation"""

import math
import re
import typing

import numpy as np

from . import blocks, decks, spice

# Noise grid of the .noise decks, 20 points a decade from 10 kHz to 1 GHz
NOISE_GRID = "dec 20 10k 1g"
NOISE_SPAN = (10e3, 1e9)

# Rail step of the sensitivity runs
RAIL_STEP = 5e-3

# Detector run: settle two reference periods, then read one
PFD_START_NS = 0.5
PFD_STOP_NS = 8.5
PFD_READ_NS = 4.5
PFD_STEP_PS = 1.0


def noise_header(corner, title):
    """Title, corner and cells with Sparse 1.3, because KLU breaks .noise."""
    return (f"{title}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            ".options method=trap klu=0 sparse itl1=1000 vntol=1e-5 abstol=1e-10 gmin=1e-11\n")


def spectrum_commands(plot, wave_file, output="onoise_spectrum"):
    return [f"setplot {plot}", f"wrdata {wave_file} {output}"]


def read_spectrum(result, wave_file, name):
    """Frequencies and squared density of a written noise spectrum, checked against the grid."""
    waves = result.waveform(wave_file)
    frequencies = waves.get("frequency")
    density = waves.get("onoise_spectrum")
    if frequencies is None or density is None:
        raise spice.SimulationError(f"{name}: {wave_file} lacks frequency or onoise_spectrum")
    if (abs(frequencies[0] / NOISE_SPAN[0] - 1) > 1e-6
            or abs(frequencies[-1] / NOISE_SPAN[1] - 1) > 1e-6):
        raise spice.SimulationError(f"{name}: noise grid runs {frequencies[0]:.3g} to "
                                    f"{frequencies[-1]:.3g} Hz")
    if np.any(density <= 0):
        raise spice.SimulationError(f"{name}: noise density is not positive")
    return frequencies, density ** 2


# Pump

def pump_deck(corner, title, gain, vctrl, state):
    """Pump at the lock bias with UP and DN both on or both off.

    vctrl is held by a source, and a unit transresistance on its current gives the
    pump's output current as a voltage that .noise can read.
    """
    level = {"on": "{vdd}", "off": "0"}[state]
    other = {"on": "0", "off": "{vdd}"}[state]
    deck = noise_header(corner, title)
    deck += "Vsup vdd 0 dc {vdd} ac 1\nVen en 0 {vdd}\n"
    deck += f"Vhold hold 0 {vctrl:.6f}\nVsense hold vctrl 0\nHsense isense 0 Vsense 1\n"
    deck += f"Vup up 0 {level}\nVupb upb 0 {other}\nVdn dn 0 {level}\nVdnb dnb 0 {other}\n"
    deck += decks.code_sources("gain", gain)
    deck += "Xcp up upb dn dnb vctrl en gain0 gain1 gain2 vdd 0 cp\n"
    return deck


PUMP_NET = re.compile(r"^(xcp\.[a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def pump_nodesets(corner, folder, gain, vctrl, state):
    """Every inner net of the pump from a plain operating point, as a .nodeset line.

    The operating point of .noise takes no gmin stepping and failed at tt without it,
    so the noise decks start from this one.
    """
    name = f"pump_op_{state}"
    deck = pump_deck(corner, "pump operating point", gain, vctrl, state)
    deck += ".control\nset num_threads=1\noption numdgt=10\nop\nprint all\n.endc\n.end\n"
    result = spice.run(deck, folder / name, name)
    values = {}
    for line in result.log.splitlines():
        match = PUMP_NET.match(line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    _, inner = decks.block_nodes("cp")
    missing = [node for node in inner if f"xcp.{node}" not in values]
    if missing:
        raise spice.SimulationError(f"{name}: no level printed for {', '.join(missing)}")
    return ".nodeset " + " ".join(f"v({net})={value:.6f}"
                                  for net, value in sorted(values.items())) + "\n"


class PumpNoise(typing.NamedTuple):
    frequencies: np.ndarray
    on: np.ndarray
    off: np.ndarray


def pump_noise(corner, folder, gain, vctrl):
    """Output current PSD (A^2/Hz) of the pump into vctrl with UP and DN both on, and both off."""
    spectra = {}
    for state in ("on", "off"):
        name = f"pump_noise_{state}"
        deck = pump_deck(corner, f"pump output noise, UP and DN {state}", gain, vctrl, state)
        deck += pump_nodesets(corner, folder, gain, vctrl, state)
        deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        deck += f'op\nlet net = i(Vsense)\necho "pump_{state}_net_current = $&net"\n'
        deck += f"noise v(isense) Vsup {NOISE_GRID}\n"
        deck += "\n".join(spectrum_commands("noise1", f"{name}.txt")) + "\n.endc\n.end\n"
        result = spice.run(deck, folder / name, name)
        spectra[state] = read_spectrum(result, f"{name}.txt", name)
    (f_on, on), (f_off, off) = spectra["on"], spectra["off"]
    if f_on.shape != f_off.shape or np.any(f_on != f_off):
        raise spice.SimulationError("pump noise: the two spectra lie on different grids")
    return PumpNoise(f_on, on, off)


def reset_pulse(corner, folder, gain, vctrl):
    """Share of time with UP and DN both on at zero phase error, from a detector run.

    ref and fb are one 250 MHz clock, so every edge of either gives only the reset
    pulse. The real pump loads the outputs.
    """
    half = 0.5 / decks.F_REF * 1e9
    deck = spice.header(corner, "detector reset pulse")
    deck += "Vsup vdd 0 {vdd}\nVen en 0 {vdd}\n"
    deck += (f"Vclk clk 0 PULSE(0 {{vdd}} {PFD_START_NS}n 20p 20p {half - 0.02:.4f}n "
             f"{2 * half:.4f}n)\n")
    deck += f"Vhold vctrl 0 {vctrl:.6f}\n"
    deck += decks.code_sources("gain", gain)
    deck += "Xpfd clk clk up upb dn dnb vdd 0 pfd\n"
    deck += "Xcp up upb dn dnb vctrl en gain0 gain1 gain2 vdd 0 cp\n"

    # Seed the latches clear and both delay lines at a low input
    seeds = {"xpfd.ref_q": "0", "xpfd.fb_q": "0"}
    for line in ("ref", "fb"):
        for stage in range(1, 6):
            seeds[f"xpfd.{line}_d{stage}"] = "{vdd}" if stage % 2 else "0"
    deck += ".ic " + " ".join(f"v({net})={level}" for net, level in seeds.items()) + "\n"
    deck += f".tran {PFD_STEP_PS}p {PFD_STOP_NS}n 0 {PFD_STEP_PS}p\n"
    deck += spice.control([], waves=["v(up)", "v(dn)"], wave_file="pulse.txt")
    result = spice.run(deck, folder / "reset_pulse", "reset_pulse",
                       stop_time=PFD_STOP_NS * 1e-9, transient_op=True)
    return on_fraction(result.waveform("pulse.txt"), corner.vdd / 2,
                       PFD_READ_NS * 1e-9, PFD_STOP_NS * 1e-9)


def on_fraction(waves, level, start, stop, pulses=2):
    """Share of start to stop with v(up) and v(dn) both above level, on a 10 fs grid.

    The span must hold exactly the given count of pulses of each output.
    """
    for name in ("time", "v(up)", "v(dn)"):
        if name not in waves:
            raise spice.SimulationError(f"reset pulse waves lack {name}")
    t = waves["time"]
    if t[0] > start or t[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"reset pulse waves span {t[0]:.3g} to {t[-1]:.3g} s")
    fine = np.arange(start, stop, 10e-15)
    up = np.interp(fine, t, waves["v(up)"]) > level
    dn = np.interp(fine, t, waves["v(dn)"]) > level
    for name, high in (("UP", up), ("DN", dn)):
        count = int(np.count_nonzero(high[1:] & ~high[:-1])) + int(high[0])
        if count != pulses:
            raise spice.SimulationError(f"{name} rose {count} times over the read span, "
                                        f"not {pulses}")
    return float(np.mean(up & dn))


# Regulator

class RegulatorNoise(typing.NamedTuple):
    frequencies: np.ndarray
    psd: np.ndarray
    quiescent: float


def regulator_noise(corner, folder, load):
    """Output voltage PSD (V^2/Hz) of the transistor regulator at a DC load current."""
    deck = noise_header(corner, "regulator output noise")
    deck += "Vsup vdd 0 dc {vdd} ac 1\nVfast fast 0 0\nXldo vreg fast vdd 0 ldo\n"
    deck += f"Iload vreg 0 {load:.6e}\n"
    deck += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n"
    deck += f'let iq = -i(Vsup) - {load:.6e}\necho "ldo_quiescent_a = $&iq"\n'
    deck += 'let level = v(vreg)\necho "ldo_noise_vreg = $&level"\n'
    deck += f"noise v(vreg) Vsup {NOISE_GRID}\n"
    deck += "\n".join(spectrum_commands("noise1", "ldo_noise.txt")) + "\n"
    deck += ".endc\n.end\n"
    result = spice.run(deck, folder / "ldo_noise", "ldo_noise")
    frequencies, psd = read_spectrum(result, "ldo_noise.txt", "ldo_noise")
    quiescent = result.figures.get("ldo_quiescent_a")
    if quiescent is None or not quiescent > 0:
        raise spice.SimulationError("ldo_noise: no quiescent current printed")
    return RegulatorNoise(frequencies, psd, quiescent)


# Ring on its rail

# The ring's floor-current gate is fed from vreg through 30k over 80k with 10 pF
# (circuits/ring.sp), so the rail reaches it only below this pole
RING_TAP_RESISTANCE = 30e3 * 80e3 / 110e3
RING_TAP_CAPACITANCE = 10e-12


def tap_pole_hz(corner):
    return 1 / (2 * math.pi * RING_TAP_RESISTANCE * corner.res_scale
                * RING_TAP_CAPACITANCE * corner.cap_scale)


class RingPoint(typing.NamedTuple):
    frequency: float
    rail_current: float
    supply_current: float


def ring_point(corner, folder, band, vctrl, vreg, tag, tap=None):
    """Frequency, rail current and buffer supply current of one band at one point.

    With tap set to a rail level, the ring's bias tap starts at its share of that
    level in place of vreg's. Over the 3.5 ns run its 220 ns filter holds it
    there, as it holds it against rail noise above its pole.
    """
    name = f"{tag}_b{band}"
    if tap is None:
        frequencies, _ = blocks.ring_band(corner, folder, band, corner.vdd, None, tag, vreg,
                                          (vctrl,))
        frequency = float(frequencies[0])
        waves = spice.read_wrdata(folder / name / f"{name}.txt")
    else:
        deck, stop = decks.oscillator(corner, band, (vctrl,), blocks.RING_STEP_NS, corner.vdd,
                                      start_ns=blocks.RING_START_NS, wave_file=f"{name}.txt",
                                      title=f"ring band {band}, bias tap held", vreg=vreg,
                                      max_step_ps=blocks.RING_STEP_PS,
                                      reltol=blocks.RING_RELTOL)
        seeded = decks.ring_bias_ic("xring", vreg)
        if seeded not in deck:
            raise spice.SimulationError(f"{name}: the oscillator deck has no bias tap seed")
        deck = deck.replace(seeded, decks.ring_bias_ic("xring", tap))
        result = spice.run(deck, folder / name, name, stop_time=stop, nudge=vctrl,
                           transient_op=True)
        waves = result.waveform(f"{name}.txt")
        frequency = decks.step_frequencies(waves, blocks.RING_START_NS, blocks.RING_STEP_NS,
                                           1)[0]
    rail = decks.step_currents(waves, blocks.RING_START_NS, blocks.RING_STEP_NS, 1)
    supply = decks.step_currents({"time": waves["time"], "i(Vring)": -waves["i(Vsup)"]},
                                 blocks.RING_START_NS, blocks.RING_STEP_NS, 1)
    return RingPoint(float(frequency), float(rail[0]), float(supply[0]))


def rail_sensitivity(low, high, step=2 * RAIL_STEP):
    """K_reg in Hz/V from the ring at the rail less and more by step / 2."""
    return (high.frequency - low.frequency) / step
