import argparse
import functools
import itertools
import json
import math
import re
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from knurl import build, channel, config, floorplan, measure, ngspice, pairs, rules as kit_rules, sweep, symmetry, template
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"
EXTRACTED = ROOT / "build" / "extracted" / "cml_latch.spice"

RPPD_WIDTH_UM = 0.5
LATCH_PORTS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")
AND_PORTS = ("A", "A_N", "B", "B_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS")
BUFFERS = {"cml_buf_1": 1, "cml_buf_2": 2}

# junction lengths of the nmos primitive: a shared diffusion is split between two fingers
INNER_DIFFUSION_UM = 0.19
END_DIFFUSION_UM = 0.34


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    i0_ua: float
    swing_mv: float
    input_um: float
    clock_um: float
    buffer: str = "cml_buf_2"

    def label(self):
        return (f"i{self.i0_ua:g}_s{self.swing_mv:g}_in{self.input_um:g}_ck{self.clock_um:g}_"
                f"b{BUFFERS[self.buffer]}")


def settings(path=cml_spec.SPEC):
    """The [sizing] table of spec/cml.toml, checked."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    table = data.get("sizing")
    if not isinstance(table, dict):
        raise SizingError(f"{path} has no [sizing] table")
    needed = {"i0_ua": float, "swing_mv": float, "input_um": float, "clock_um": float, "clock_buffer": str,
              "design_ghz": float,
              "grid_ghz": list, "resolution_ghz": float, "start_cycles": int, "settle_periods": int,
              "count_periods": int, "output_load_ff": float, "clock_slew_ps": float, "calibration_pct": float, "dynamic": dict, "classes": dict, "sweep": dict}
    for key, kind in needed.items():
        if key not in table:
            raise SizingError(f"[sizing] has no {key}")
        value = table[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise SizingError(f"sizing.{key} is not a number: {value!r}")
        if kind is not float and not isinstance(value, kind):
            raise SizingError(f"sizing.{key} is not a {kind.__name__}: {value!r}")
    if table["clock_buffer"] not in BUFFERS:
        raise SizingError(f"sizing.clock_buffer must be one of {sorted(BUFFERS)}")
    grid = table["grid_ghz"]
    if len(grid) < 2 or any(second <= first for first, second in zip(grid, grid[1:])) or grid[0] <= 0:
        raise SizingError("sizing.grid_ghz must be two or more rising frequencies above zero")
    for needed_ghz in (2.0, table["design_ghz"]):
        if not any(abs(value - needed_ghz) < 1e-9 for value in grid):
            raise SizingError(f"sizing.grid_ghz must hold {needed_ghz:g} GHz")
    return table


def chosen_point(table=None):
    table = table or settings()
    return Point(float(table["i0_ua"]), float(table["swing_mv"]), float(table["input_um"]),
                 float(table["clock_um"]), table["clock_buffer"])


def drawn_point():
    """The point of [bias] in spec/cml.toml, at which the cells are drawn."""
    at = pairs.point()
    return Point(at.i0_ua, at.swing_mv, round(at.input_um_per_ua * at.i0_ua, 4),
                 round(at.clock_um_per_ua * at.i0_ua, 4), "cml_buf_2")


# device sizes

fingers = pairs.fingers


def mos(name, drain, gate, source, width, length):
    """sg13_lv_nmos as the extraction writes it: one device per finger, each with the junctions of
    its own two diffusions. Diffusions alternate source, drain, source from one end; a shared one
    is split between its two fingers, and an end one is longer and belongs to its finger alone.
    One device with ng fingers simulates differently, because the model then treats the fingers
    as one device (nf)."""
    count, finger = fingers(width)

    def junction(stripe):
        if stripe in (0, count):
            return END_DIFFUSION_UM * finger, 2 * finger + 2 * END_DIFFUSION_UM
        return INNER_DIFFUSION_UM * finger, finger + 2 * INNER_DIFFUSION_UM

    lines = []
    for index in range(count):
        drain_stripe, source_stripe = (index + 1, index) if index % 2 == 0 else (index, index + 1)
        drain_area, drain_perimeter = junction(drain_stripe)
        source_area, source_perimeter = junction(source_stripe)
        lines.append(f"X{name}_{index} {drain} {gate} {source} VSS sg13_lv_nmos w={finger:.4g}u l={length:g}u "
                     f"ad={drain_area:.5g}p as={source_area:.5g}p pd={drain_perimeter:.5g}u "
                     f"ps={source_perimeter:.5g}u pre_layout=0")
    return "\n".join(lines)


def tail(name, width, length):
    """A tail as the pair generator draws it: two mirrored devices of half the width."""
    return "\n".join(mos(f"{name}{side}", "TAIL", "VBN", "VSS", width / 2, length) for side in ("L", "R"))


def load_length(ohms):
    """rppd length, 0.5 um wide, with ohms at typical, on the 0.01 um grid."""
    try:
        return pairs.load_length(ohms, RPPD_WIDTH_UM)
    except pairs.PairError as error:
        raise SizingError(str(error)) from None


def sizes(point, table=None):
    """Device sizes at a point; the hold pair and tail keep the densities of [bias]."""
    drawn = pairs.point()
    scale = point.i0_ua
    return {
        "hold": drawn.hold_um_per_ua * scale,
        "input": point.input_um,
        "clock": point.clock_um,
        "tail": drawn.tail_um_per_ua * scale,
        "tail_length": drawn.tail_length_um,
        "load_um": load_length(point.swing_mv / point.i0_ua * 1e3),
    }


# wiring of the drawn latch

def wiring(path=EXTRACTED):
    """Capacitance between each pair of nets of the extracted cml_latch, in farads, read as the
    symmetry check reads it."""
    try:
        _, coupling = symmetry.read_netlist(path, "cml_latch")
    except symmetry.SymmetryError as error:
        raise SizingError(f"{error}; run make extract first") from None
    known = {name.upper() for name in LATCH_PORTS} | {"SA", "SB", "TAIL"}
    pairs = {}
    for key, farads in coupling.items():
        # floating metal pieces and node 0 count as ground
        nodes = tuple(sorted(name if name.upper() in known else "VSS" for name in key))
        if nodes[0] != nodes[1]:
            pairs[nodes] = pairs.get(nodes, 0.0) + farads
    return pairs


def drawn_latch_width():
    rules = kit_rules.load()
    latch = build.load_cell("cml_latch")
    return pairs.stage_sites(latch.STAGES[0], pairs.sizes(pairs.point(), rules), rules) * template.SITE


def half_width(islands, rules):
    """Half a pair stage of the generator: islands (width, length) from the centre outward, and a
    load of the bench's rppd width."""
    return pairs.half_width([(fingers(width)[0], length) for width, length in islands], RPPD_WIDTH_UM, rules)


def cell_widths(point, table=None):
    """Widths of the slice's cells at a point, from the cml_latch frame with the point's devices."""
    size = sizes(point, table)
    rules = kit_rules.load()
    tail = (size["tail"] / 2, size["tail_length"])

    def width(islands):
        return 2 * template.sites_for(half_width(islands, rules)) * template.SITE

    latch = width([(size["input"], 0.13), (size["clock"], 0.13), (size["hold"], 0.13), tail])
    merged = width([(size["input"], 0.13), (size["input"], 0.13), (size["input"], 0.13), (size["clock"], 0.13),
                    (size["hold"], 0.13), tail])
    widths = {"cml_latch": latch, "cml_dff": 2 * latch, "cml_dffand": merged + latch}
    for name, drive in BUFFERS.items():
        widths[name] = width([(buffer_pair(size, drive), 0.13), (size["tail"] * drive / 2, size["tail_length"])])
    widths["cmos_to_cml"] = widths["cml_buf_1"]
    return widths


def scaled_wiring(pairs, ratio, mapping):
    """Capacitors of the drawn latch, scaled by ratio, with its nets renamed by mapping."""
    lines = []
    for index, ((first, second), farads) in enumerate(sorted(pairs.items())):
        nodes = [mapping.get(name.upper(), name.upper()) for name in (first, second)]
        if nodes[0] != nodes[1]:
            lines.append(f"CW{index} {nodes[0]} {nodes[1]} {farads * ratio:.5g}")
    return lines


# subcircuits

def latch_subckt(name, point, pairs, ratio, table=None):
    size = sizes(point, table)
    lines = [f".subckt {name} {' '.join(LATCH_PORTS)}"]
    lines += [
        tail("MT", size["tail"], size["tail_length"]),
        mos("MCK", "SA", "CK", "TAIL", size["clock"], 0.13),
        mos("MCKN", "SB", "CK_N", "TAIL", size["clock"], 0.13),
        mos("MD", "Q_N", "D", "SA", size["input"], 0.13),
        mos("MDN", "Q", "D_N", "SA", size["input"], 0.13),
        mos("ML", "Q_N", "Q", "SB", size["hold"], 0.13),
        mos("MLN", "Q", "Q_N", "SB", size["hold"], 0.13),
        f"XRL VDD Q_N VSS rppd w={RPPD_WIDTH_UM}u l={size['load_um']:.4g}u",
        f"XRR VDD Q VSS rppd w={RPPD_WIDTH_UM}u l={size['load_um']:.4g}u",
    ]
    lines += scaled_wiring(pairs, ratio, {})
    return "\n".join(lines + [".ends"])


def and_subckt(name, point, pairs, ratio, table=None):
    """Master latch with Q = A AND B merged: the B pair switches the track current between the
    A pair and Q, and a dummy on Q_N matches the B_N device on Q."""
    size = sizes(point, table)
    lines = [f".subckt {name} {' '.join(AND_PORTS)}"]
    lines += [
        tail("MT", size["tail"], size["tail_length"]),
        mos("MCK", "SC", "CK", "TAIL", size["clock"], 0.13),
        mos("MCKN", "SB", "CK_N", "TAIL", size["clock"], 0.13),
        mos("MB", "SA", "B", "SC", size["input"], 0.13),
        mos("MBN", "Q", "B_N", "SC", size["input"], 0.13),
        mos("MBD", "Q_N", "VSS", "SC", size["input"], 0.13),
        mos("MA", "Q_N", "A", "SA", size["input"], 0.13),
        mos("MAN", "Q", "A_N", "SA", size["input"], 0.13),
        mos("ML", "Q_N", "Q", "SB", size["hold"], 0.13),
        mos("MLN", "Q", "Q_N", "SB", size["hold"], 0.13),
        f"XRL VDD Q_N VSS rppd w={RPPD_WIDTH_UM}u l={size['load_um']:.4g}u",
        f"XRR VDD Q VSS rppd w={RPPD_WIDTH_UM}u l={size['load_um']:.4g}u",
    ]
    lines += scaled_wiring(pairs, ratio, {"D": "A", "D_N": "A_N"})
    # the B pins take the wiring of the A pins
    lines += [line.replace("CW", "CB", 1) for line in scaled_wiring(
        {key: value for key, value in pairs.items() if {"D", "D_N"} & {name.upper() for name in key}},
        ratio, {"D": "B", "D_N": "B_N"})]
    return "\n".join(lines + [".ends"])


def buffer_pair(size, drive):
    return size["hold"] * drive if drive > 1 else size["input"]


def buffer_subckt(name, point, drive, shift_v, pairs, ratio, table=None, pair_um=None):
    """CML buffer at drive times I0; shift_v puts both loads below VDD through a common resistor.
    cml_buf_2 takes the hold pair's density for gain, because only the clock source drives it;
    cml_buf_1 takes the input pair, because it also hangs on Q2."""
    size = sizes(point, table)
    pair_um = pair_um or buffer_pair(size, drive)
    top = "TOP" if shift_v > 0 else "VDD"
    load = load_length(point.swing_mv / (point.i0_ua * drive) * 1e3)
    lines = [f".subckt {name} {' '.join(BUFFER_PORTS)}"]
    lines += [
        tail("MT", size["tail"] * drive, size["tail_length"]),
        mos("MA", "Y_N", "A", "TAIL", pair_um, 0.13),
        mos("MAN", "Y", "A_N", "TAIL", pair_um, 0.13),
        f"XRL {top} Y_N VSS rppd w={RPPD_WIDTH_UM}u l={load:.4g}u",
        f"XRR {top} Y VSS rppd w={RPPD_WIDTH_UM}u l={load:.4g}u",
    ]
    if shift_v > 0:
        lines.append(f"RCM VDD TOP {shift_v / (point.i0_ua * drive * 1e-6):.5g}")
    # the output takes the latch's output wiring, the input its data wiring
    kept = {key: value for key, value in pairs.items()
            if {name.upper() for name in key} <= {"D", "D_N", "Q", "Q_N", "VDD", "VSS", "VBN"}}
    lines += scaled_wiring(kept, ratio, {"D": "A", "D_N": "A_N", "Q": "Y", "Q_N": "Y_N"})
    return "\n".join(lines + [".ends"])


def replica_subckt(name, point, shift_lc_v, table=None):
    """Replica bias at the point: an input, clock and tail device at the on-side voltages, regulated
    so that the replica tail carries I0."""
    size = sizes(point, table)
    return "\n".join([
        f".subckt {name} VDD VBN VSS",
        f"Iref VDD rd {point.i0_ua:g}u",
        mos("rd", "rd", "VDD", "rs", size["input"], 0.13),
        mos("rc", "rs", "ckh", "rt", size["clock"], 0.13),
        mos("rt", "rt", "VBN", "VSS", size["tail"], size["tail_length"]),
        f"Vckh ckh VSS {{vdd - {shift_lc_v:g}}}",
        f"Vref ref VSS {{vdd - {point.swing_mv / 1000:g}}}",
        "Breg regulated VSS V = 0.6 + 0.5 * tanh(20 * (v(rd) - v(ref)))",
        "Rfilter regulated VBN 100k",
        "Cfilter VBN VSS 10p",
        ".ends",
    ])


# the slice

LATCHES = ("m1", "q1", "m2", "q2", "m3", "q3")
# FF1 holds while MC is low, so its outputs are judged only in the divide-by-5 segment
HELD_AT_LOW = ("m1", "q1")
START = {"q1": 0, "q2": 0, "q3": 0, "m1": 0, "m2": 1, "m3": 0}
RATIOS = (4, 5, 4)


@dataclass
class Run:
    frequency: float
    stop: float
    edges: list
    columns: list


def schedule(frequency, table):
    """MC switch times: low, then high, then low, each long enough for the settling and counted
    output periods plus a spare period, since the first whole period may start late."""
    period = 1 / frequency
    times = [0.0, table["start_cycles"] * period]
    for ratio in RATIOS:
        times.append(times[-1] + (table["settle_periods"] + table["count_periods"] + 1) * ratio * period)
    # edges of the segments: the run start after settling, the two MC switches, the run end
    return [times[1], times[2], times[3], times[4]]


def slice_deck(point, frequency, corner, trunks=None, table=None, pairs=None):
    """The 4/5 prescaler as a schematic: three flip-flops, two clock buffers, the output buffer."""
    table = table or settings()
    pairs = pairs if pairs is not None else wiring()
    spec = cml_spec.load()
    shift = spec.level_shift_mv["LC"] / 1000
    vdd = corner.vdd
    swing = point.swing_mv / 1000
    widths = cell_widths(point, table)
    latch_ratio = widths["cml_latch"] / drawn_latch_width()
    period = 1 / frequency
    edges = schedule(frequency, table)
    stop = edges[-1]
    drive = BUFFERS[point.buffer]
    edge = 20e-12

    lines = [f"* 4/5 prescaler at {point.label()}, {corner.name}, {frequency * 1e-9:.6g} GHz"]
    lines += ngspice.header(corner)
    lines += [
        latch_subckt("sz_latch", point, pairs, latch_ratio, table),
        and_subckt("sz_and", point, pairs, (widths["cml_dffand"] - widths["cml_latch"]) / drawn_latch_width(), table),
        buffer_subckt("sz_clock_buffer", point, drive, shift, pairs, widths[point.buffer] / drawn_latch_width(),
                      table),
        buffer_subckt("sz_output_buffer", point, 1, shift, pairs, widths["cml_buf_1"] / drawn_latch_width(), table),
        replica_subckt("sz_bias", point, shift, table),
    ]
    lines += ["vvss vss 0 0", f"vcore core 0 {vdd:g}", f"vout out 0 {vdd:g}",
              f"vfix fix 0 {vdd:g}", ".param vdd=" + f"{vdd:g}"]
    lines += ["xbias fix vbn vss sz_bias"]

    # clock source: the cml_buf_1 edge of [models] at the stated slew, at L1 levels
    low, high = vdd - swing, vdd
    true, complement = clock_source(frequency, stop, low, high, table["clock_slew_ps"] * 1e-12)
    lines += [
        f"vclk clk 0 pwl({true})",
        f"vclk_n clk_n 0 pwl({complement})",
        "xbufm clk clk_n ckm ckm_n vbn core vss sz_clock_buffer",
        "xbufs clk clk_n cks cks_n vbn core vss sz_clock_buffer",
    ]

    # modulus control: low, high from the second edge, low again from the third
    mc_low, mc_high = vdd - swing, vdd
    rise, fall = edges[1], edges[2]
    lines += [
        f"vmc mc 0 pwl(0 {mc_low:g} {rise:.6e} {mc_low:g} {rise + edge:.6e} {mc_high:g} {fall:.6e} {mc_high:g} "
        f"{fall + edge:.6e} {mc_low:g})",
        f"vmc_n mc_n 0 pwl(0 {mc_high:g} {rise:.6e} {mc_high:g} {rise + edge:.6e} {mc_low:g} {fall:.6e} {mc_low:g} "
        f"{fall + edge:.6e} {mc_high:g})",
    ]

    # flip-flops: masters pass while the clock is low
    lines += [
        "xm1 q3 q3_n mc mc_n ckm_n ckm m1 m1_n vbn core vss sz_and",
        "xs1 m1 m1_n cks cks_n q1 q1_n vbn core vss sz_latch",
        "xm2 q3_n q3 q1_n q1 ckm_n ckm m2 m2_n vbn core vss sz_and",
        "xs2 m2 m2_n cks cks_n q2 q2_n vbn core vss sz_latch",
        "xm3 q2 q2_n ckm_n ckm m3 m3_n vbn core vss sz_latch",
        "xs3 m3 m3_n cks cks_n q3 q3_n vbn core vss sz_latch",
        "xbufo q2 q2_n y y_n vbn out vss sz_output_buffer",
        f"cy y 0 {table['output_load_ff']:g}f",
        f"cy_n y_n 0 {table['output_load_ff']:g}f",
    ]
    lines += trunk_lines(trunks or {})

    state = []
    for net, value in START.items():
        true, false = (vdd, vdd - swing) if value else (vdd - swing, vdd)
        state += [f"v({net})={true:.4g}", f"v({net}_n)={false:.4g}"]
    lines.append(".ic " + " ".join(state))
    columns = ["clk", "clk_n"] + [f"{net}{side}" for net in LATCHES for side in ("", "_n")]
    columns += ["ckm", "ckm_n", "cks", "cks_n"]
    largest = min(period / 50, 10e-12)
    lines += [
        ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
        f"tran 1e-12 {stop:.6e} 0 {largest:.4e}",
        "wrdata wave.txt " + " ".join(f"v({name})" for name in columns) + " i(vcore) i(vout)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), Run(frequency, stop, edges, columns + ["i_core", "i_out"])


def clock_source(frequency, stop, low, high, slew):
    """PWL points of a square clock whose every edge follows the [models] waveform at slew,
    starting from wherever the previous edge stood when it was cut off by the next one."""
    shape = measure.scaled_waveform(config.waveform(), slew)
    offset = shape[0][0]
    half = 0.5 / frequency
    points = [(0.0, low)]
    level, target = low, high
    moment = half
    while moment < stop:
        start = level
        for time_point, share in shape:
            local = time_point - offset
            if local >= half - 1e-13:
                break
            level = start + (target - start) * share
            points.append((moment + local, level))
        moment += half
        target = low if target == high else high
    true = " ".join(f"{time_point:.6e} {value:.5g}" for time_point, value in points)
    complement = " ".join(f"{time_point:.6e} {low + high - value:.5g}" for time_point, value in points)
    return true, complement


def trunk_lines(trunks):
    """Channel capacitance of each routed pair: to ground per side and between true and complement."""
    lines = []
    for net, (ground, coupling) in sorted(trunks.items()):
        lines += [f"ct_{net} {net} 0 {ground:.5g}", f"ct_{net}_n {net}_n 0 {ground:.5g}",
                  f"cx_{net} {net} {net}_n {coupling:.5g}"]
    return lines


def judge(table, run, settings_table, dynamic_least):
    """Ratios of the three segments, least swing per side of every latch output, clock swing and
    energy per input cycle."""
    period = 1 / run.frequency
    clock = table["clk"] - table["clk_n"]
    time_axis = table["time"]
    settle, count = settings_table["settle_periods"], settings_table["count_periods"]
    ratios = {}
    for net in ("q2", "q3"):
        try:
            segments = measure.ratio_segments(time_axis, clock, table[net] - table[f"{net}_n"], run.edges, settle,
                                              count)
            ratios[net] = [measure.ratio_of(counts) for counts in segments]
        except measure.MeasureError as error:
            # an output that stops toggling or glitches near balance: the point does not divide
            if "whole output periods" not in str(error) and "clock stands still" not in str(error):
                raise
            ratios[net] = [None] * len(RATIOS)
    divides = all(found == list(RATIOS) for found in ratios.values())

    least = math.inf
    for index, ratio in enumerate(RATIOS):
        start = run.edges[index] + settle * ratio * period
        stop = start + count * ratio * period
        for net in LATCHES:
            if ratio == 4 and net in HELD_AT_LOW:
                continue
            least = min(least, measure.least_swing(time_axis, [table[net], table[f"{net}_n"]], start, stop,
                                                   ratio * period))
    start, stop = run.edges[0], run.edges[-1]
    clock_swing = min(measure.least_swing(time_axis, [table[name]], start, stop, period)
                      for name in ("ckm", "ckm_n", "cks", "cks_n"))
    vdd = settings_table["_vdd"]
    core = sweep.energy_from_supply(time_axis, -table["i_core"], start, stop, vdd, run.frequency)
    output = sweep.energy_from_supply(time_axis, -table["i_out"], start, stop, vdd, run.frequency)
    return {
        "frequency_ghz": round(run.frequency * 1e-9, 9),
        "ratio_mc_low": ratios["q2"][0], "ratio_mc_high": ratios["q2"][1], "ratio_mc_back": ratios["q2"][2],
        "divides": divides,
        "least_swing_mv": least * 1e3,
        "clock_swing_mv": clock_swing * 1e3,
        "core_ua": core * run.frequency / vdd * 1e6,
        "core_fj": core * 1e15,
        "output_buffer_fj": output * 1e15,
        "passes": divides and least * 1e3 >= dynamic_least,
    }


def point_run(point, corner_name, frequency, folder, trunks=None):
    table = dict(settings())
    corner = cml_spec.load().corner(corner_name)
    table["_vdd"] = corner.vdd
    deck, run = slice_deck(point, frequency, corner, trunks, table)
    ngspice.run(deck, Path(folder))
    waves = ngspice.read_table(Path(folder) / "wave.txt", run.columns)
    return judge(waves, run, table, table["dynamic"]["least_swing_mv"])


# channel trunks

@functools.lru_cache(maxsize=None)
def plan_for(widths, clock):
    return floorplan.choose(dict(widths), clock)


def trunks_for(point, table=None):
    """Floorplan of the slice at the point and the channel capacitance of each trunk, in farads."""
    widths = cell_widths(point, table)
    plan = plan_for(tuple((name, widths[name]) for name in floorplan.CELLS), point.buffer)
    figures = channel.load()["spaced"]
    per_side = (figures["ground_ff_per_um"] + figures["neighbour_coupling_ff_per_um"]) * 1e-15
    coupling = figures["pair_coupling_ff_per_um"] * 1e-15
    caps = {net.lower(): (length * per_side, length * coupling) for net, length in plan.lengths.items()}
    return plan, caps


# DC least swing of the point's own latch

def dc_swing(point, corner_name, folder, table=None):
    """Swing of the point's latch with the clock high and the data held, as the DC bench runs it."""
    table = table or settings()
    spec = cml_spec.load()
    corner = spec.corner(corner_name)
    shift = spec.level_shift_mv["LC"] / 1000
    swing = point.swing_mv / 1000
    deck = "\n".join([f"* latch DC swing at {point.label()}, {corner.name}"] + ngspice.header(corner) + [
        latch_subckt("sz_latch", point, {}, 1.0, table),
        replica_subckt("sz_bias", point, shift, table),
        "vdd vdd 0 {vdd}",
        "vd d 0 {vdd}",
        f"vdn dn 0 {{vdd - {swing:g}}}",
        f"vck ck 0 {{vdd - {shift:g}}}",
        f"vckn ckn 0 {{vdd - {shift + swing:g}}}",
        "xlatch d dn ck ckn q qn vbn vdd 0 sz_latch",
        "xbias vdd vbn 0 sz_bias",
        ".control", "op", "let swing_mv = (v(q) - v(qn)) * 1e3", "echo \"swing_mv = $&swing_mv\"", ".endc",
        ".end", ""])
    return ngspice.parse_figures(ngspice.run(deck, Path(folder)))["swing_mv"]


# search of one point

def search(point, corner_name, pool, out, trunks=None, table=None):
    """The characteriser's band search over the [sizing] grid, every run judged on the ratios and
    the dynamic least swing; a point that never divides has no f_max."""
    table = table or settings()
    folder = Path(out) / point.label() / corner_name
    grid = [value * 1e9 for value in table["grid_ghz"]]
    records = []

    def evaluate_many(frequencies):
        tasks = [(point, corner_name, frequency, folder / f"{frequency * 1e-9:.4f}GHz", trunks)
                 for frequency in frequencies]
        found = list(pool.map(lambda task: point_run(*task), tasks))
        records.extend(found)
        return [entry["passes"] for entry in found]

    try:
        result = measure.toggle_rate(evaluate_many, grid, table["design_ghz"] * 1e9, table["resolution_ghz"] * 1e9)
        f_max = result["rate"] * 1e-9
        verdict = "divides"
    except measure.MeasureError as error:
        if "no point of the grid divides" in str(error):
            verdict = "never divides"
        elif "no dividing band" in str(error):
            verdict = f"divides only above {table['design_ghz']:g} GHz"
        else:
            raise
        f_max = None
    runs = sorted(records, key=lambda entry: entry["frequency_ghz"])
    return {"point": asdict(point), "corner": corner_name, "f_max_ghz": f_max, "verdict": verdict, "runs": runs}


def at(result, frequency_ghz, key):
    for run in result["runs"]:
        if abs(run["frequency_ghz"] - frequency_ghz) < 1e-9:
            return run[key]
    raise SizingError(f"no run at {frequency_ghz:g} GHz for {result['point']}")


# the sweep

def grid_points(table=None, name="sweep"):
    table = table or settings()
    grid = table.get(name)
    if not isinstance(grid, dict):
        raise SizingError(f"[sizing.{name}] is missing")
    points = []
    for i0, swing, input_density, clock_density, buffer in itertools.product(
            grid["i0_ua"], grid["swing_mv"], grid["input_um_per_ua"], grid["clock_um_per_ua"], grid["clock_buffer"]):
        points.append(Point(float(i0), float(swing), round(input_density * i0, 2), round(clock_density * i0, 2),
                            buffer))
    return points


def record(point, result, dc_slow, dc_bcs, least):
    """One row of the sweep, in the form that knurl.sweep judges."""
    design = None
    for run in result["runs"]:
        if abs(run["frequency_ghz"] - settings()["design_ghz"]) < 1e-9:
            design = run
    if design is None:
        raise SizingError(f"{point.label()} has no run at the design frequency")
    return {
        "point": {"i0_ua": point.i0_ua, "swing_mv": point.swing_mv, "input_um": point.input_um,
                  "clock_um": point.clock_um, "buffer_drive": BUFFERS[point.buffer]},
        "label": point.label(),
        "f_max_ghz": result["f_max_ghz"],
        "verdict": result["verdict"],
        "least_swing_mv": design["least_swing_mv"],
        "core_current_ua": design["core_ua"],
        "dc_ok": dc_slow >= least["swing_mv"] and dc_bcs >= least["swing_bcs_mv"],
        "dc_swing_mv": [dc_slow, dc_bcs],
        "runs": result["runs"],
    }


def sweep_run(out=OUT / "sweep", workers=1, points=None):
    """The band search of every point at slow, with the DC swing of its own latch."""
    table = settings()
    spec = cml_spec.load()
    least_dc = spec.least["cml_latch"]
    dynamic = table["dynamic"]["least_swing_mv"]
    corner = "slow_1p08V_125C"
    points = points or grid_points(table)
    out = Path(out)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool, \
            ThreadPoolExecutor(max_workers=max(1, len(points))) as searchers:
        trunks = {point: trunks_for(point, table)[1] for point in points}
        dc = dict(zip(points, pool.map(lambda point: (
            dc_swing(point, corner, out / point.label() / "dc_slow", table),
            dc_swing(point, "slow_rppd_bcs", out / point.label() / "dc_bcs", table)), points)))

        results = dict(zip(points, searchers.map(
            lambda point: search(point, corner, pool, out, trunks[point], table), points)))
    rows = []
    for point in points:
        rows.append(record(point, results[point], *dc[point], least_dc))
    return rows, dynamic


def sweep_grid(args, name, table):
    start = time.monotonic()
    rows, dynamic = sweep_run(Path(args.out) / name, args.workers, grid_points(table, name))
    elapsed = time.monotonic() - start
    path = Path(args.out) / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"rows": rows, "seconds": elapsed, "workers": args.workers}, indent=1))
    for row in sorted(rows, key=lambda row: (row["core_current_ua"], row["label"])):
        f_max = row["verdict"] if row["f_max_ghz"] is None else f"{row['f_max_ghz']:.3f} GHz"
        print(f"{row['label']:32} core {row['core_current_ua']:7.1f} uA  f_max {f_max:14} "
              f"least swing at {table['design_ghz']:g} GHz {row['least_swing_mv']:6.1f} mV  "
              f"DC {row['dc_swing_mv'][0]:.0f}/{row['dc_swing_mv'][1]:.0f} mV")
    print(f"{name} of {len(rows)} points took {elapsed:.0f} s on {args.workers} workers")
    try:
        chosen = sweep.choose(rows, table["design_ghz"], dynamic)
        print(f"chosen point: {chosen['label']}")
        return chosen
    except sweep.SweepError as error:
        print(f"no point of the {name} qualifies: {error}")
        return None


def sweep_main(args):
    """The grid of [sizing.sweep], then that of [sizing.extended] where no point qualifies."""
    table = settings()
    if args.extended or sweep_grid(args, "sweep", table) is None:
        sweep_grid(args, "extended", table)


# dynamic least swing

def regeneration_deck(point, corner, start_mv, half_period, trunks, table):
    """The point's latch holding from a swing of start_mv per side about the middle of its levels,
    its outputs loaded as Q3 is, with two input pairs and a spaced trunk."""
    spec = cml_spec.load()
    shift = spec.level_shift_mv["LC"] / 1000
    vdd = corner.vdd
    swing = point.swing_mv / 1000
    size = sizes(point, table)
    middle = vdd - swing / 2
    ground, coupling = trunks
    lines = [f"* {point.label()} latch regenerating from {start_mv:g} mV at {corner.name}"] + ngspice.header(corner)
    lines += [
        latch_subckt("sz_latch", point, wiring(), cell_widths(point, table)["cml_latch"] / drawn_latch_width(),
                     table),
        replica_subckt("sz_bias", point, shift, table),
        "vdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vd d 0 {middle:g}",
        f"vck ck 0 {vdd - shift - swing:g}",
        f"vckn ckn 0 {vdd - shift:g}",
        "xlatch d d ck ckn q qn vbn vdd 0 sz_latch",
        "xbias vdd vbn 0 sz_bias",
        # loads: two input pairs with their tails off
        mos("LA", "vdd", "q", "idle", size["input"], 0.13),
        mos("LB", "vdd", "qn", "idle", size["input"], 0.13),
        mos("LC", "vdd", "q", "idle", size["input"], 0.13),
        mos("LD", "vdd", "qn", "idle", size["input"], 0.13),
        "ridle idle 0 1e9",
        f"cq q 0 {ground:.5g}", f"cqn qn 0 {ground:.5g}", f"cx q qn {coupling:.5g}",
        f".ic v(q)={middle + start_mv / 2000:.5g} v(qn)={middle - start_mv / 2000:.5g}",
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran 0.5e-12 {half_period:.5e} 0 1e-12",
        "let final = v(q)[length(v(q)) - 1] - v(qn)[length(v(qn)) - 1]",
        "echo \"final_mv = $&final\"",
        ".endc", ".end", ""]
    return "\n".join(lines)


def regenerates(point, corner_name, start_mv, folder, table=None):
    """Whether the latch reaches 90% of its DC swing within half a design-frequency period."""
    table = table or settings()
    corner = cml_spec.load().corner(corner_name)
    half = 0.5 / (table["design_ghz"] * 1e9)
    length = table["dynamic"]["trunk_um"]
    figures = channel.load()["spaced"]
    trunk = ((figures["ground_ff_per_um"] + figures["neighbour_coupling_ff_per_um"]) * length * 1e-15,
             figures["pair_coupling_ff_per_um"] * length * 1e-15)
    deck = regeneration_deck(point, corner, start_mv, half, trunk, table)
    final = ngspice.parse_figures(ngspice.run(deck, Path(folder)))["final_mv"] * 1e3
    full = dc_swing(point, corner_name, Path(folder) / "dc", table)
    return final >= 0.9 * full, final, full


def least_regenerating(point, corner_name, out, table=None):
    """Bisection of a fixed count on the start swing per side between 0 and the point's swing."""
    table = table or settings()
    low, high = 0.0, point.swing_mv
    ok, _, _ = regenerates(point, corner_name, high, Path(out) / "high", table)
    if not ok:
        raise SizingError(f"{point.label()} does not regenerate even from its full swing")
    for step in range(table["dynamic"]["steps"]):
        middle = (low + high) / 2
        ok, _, _ = regenerates(point, corner_name, middle, Path(out) / f"step{step}", table)
        low, high = (low, middle) if ok else (middle, high)
    return high


def dynamic_main(args):
    table = settings()
    point = chosen_point(table)
    least = least_regenerating(point, "slow_1p08V_125C", Path(args.out) / "dynamic", table)
    margin = table["dynamic"]["margin"]
    print(f"{point.label()} at slow_1p08V_125C regenerates to 90% of its DC swing within half a "
          f"{table['design_ghz']:g} GHz period from {least:.1f} mV per side")
    print(f"least_regenerating_mv = {least:.1f}")
    print(f"with margin {margin:g}: {least * margin:.1f} mV (stated {table['dynamic']['least_swing_mv']:g} mV)")
    if least * margin > table["dynamic"]["least_swing_mv"] + 1e-9:
        raise SizingError("the stated dynamic least swing is below the run's figure with its margin")


def point_main(args):
    """The chosen point at the design frequency at every corner, as name = value lines."""
    table = settings()
    point = chosen_point(table)
    _, trunks = trunks_for(point, table)
    failed = []
    corners = cml_spec.load().corners
    with ThreadPoolExecutor(max_workers=max(1, min(args.workers, len(corners)))) as pool:
        results = list(pool.map(lambda corner: point_run(point, corner.name, table["design_ghz"] * 1e9,
                                                         Path(args.out) / "point" / corner.name, trunks), corners))
    for corner, result in zip(corners, results):
        print(f"{point.label()} at {corner.name}")
        for name in ("ratio_mc_low", "ratio_mc_high", "ratio_mc_back"):
            print(f"{name} = {result[name] if result[name] is not None else 'none'}")
        print(f"f_in_ghz = {result['frequency_ghz']:g}")
        for name in ("least_swing_mv", "clock_swing_mv", "core_fj", "output_buffer_fj"):
            print(f"{name} = {result[name]:.1f}")
        if not result["passes"]:
            failed.append(corner.name)
    message = (f"the point of [sizing] does not divide by 4 and 5 at {table['design_ghz']:g} GHz with every "
               f"latch output at {table['dynamic']['least_swing_mv']:g} mV at {', '.join(failed)}")
    listed = listed_miss(args.pending)
    if failed and listed:
        print(f"miss (listed in {args.pending} as {MISS}): {message}")
    elif failed:
        raise SizingError(message)
    elif listed:
        raise SizingError(f"pending row {MISS} lists a miss, but the point passes at every corner; remove the row")


MISS = "library:sizing:chosen_point"


def listed_miss(path):
    """Whether the pending list holds the sizing point's row, with a reason."""
    try:
        return MISS in config.pending_rows(path, MISS)
    except config.ConfigError as error:
        raise SizingError(str(error)) from None


# class of the B input

def and_dc(point, corner_name, shift_mv, folder, table=None):
    """The merged-AND master at one B level shift: tail voltage and current with the clock at its
    crossing, and the output with the clock high for B high and for B low (A high)."""
    table = table or settings()
    spec = cml_spec.load()
    corner = spec.corner(corner_name)
    shift = spec.level_shift_mv["LC"] / 1000
    swing = point.swing_mv / 1000
    b_high = f"{{vdd - {shift_mv / 1000:g}}}"
    b_low = f"{{vdd - {shift_mv / 1000 + swing:g}}}"
    lines = [f"* merged-AND master with B shifted {shift_mv:g} mV at {corner.name}"] + ngspice.header(corner) + [
        and_subckt("sz_and", point, {}, 1.0, table),
        replica_subckt("sz_bias", point, shift, table),
        "vdd vdd 0 {vdd}", "vvss vss 0 0",
        "va a 0 {vdd}", f"van an 0 {{vdd - {swing:g}}}",
        f"vcross cross 0 {{vdd - {shift + swing / 2:g}}}",
        f"vckh ckh 0 {{vdd - {shift:g}}}", f"vckl ckl 0 {{vdd - {shift + swing:g}}}",
        f"vbh bh 0 {b_high}", f"vbl bl 0 {b_low}",
        "vsx sx 0 0", "xcross a an bh bl cross cross qx qnx vbn vdd sx sz_and",
        "xhigh a an bh bl ckh ckl qh qnh vbn vdd 0 sz_and",
        "xlow a an bl bh ckh ckl ql qnl vbn vdd 0 sz_and",
        "xbias vdd vbn 0 sz_bias",
        ".control", "op",
        "let tail_vds_v = v(xcross.tail)", "let tail_ua = i(vsx) * 1e6",
        "let and_high_mv = (v(qh) - v(qnh)) * 1e3", "let and_low_mv = (v(ql) - v(qnl)) * 1e3",
        "echo \"tail_vds_v = $&tail_vds_v\"", "echo \"tail_ua = $&tail_ua\"",
        "echo \"and_high_mv = $&and_high_mv\"", "echo \"and_low_mv = $&and_low_mv\"",
        ".endc", ".end", ""]
    return ngspice.parse_figures(ngspice.run("\n".join(lines), Path(folder)))


def classes_main(args):
    """The B level shifts from L1 down to 250 mV at slow and at slow with rppd bcs; the class that
    [sizing.classes] records for B must meet the DC least figures at both."""
    table = settings()
    spec = cml_spec.load()
    point = chosen_point(table)
    least = spec.least["cml_latch"]
    recorded = table["classes"]["cml_dffand"]["B"]
    if recorded not in spec.level_shift_mv:
        raise SizingError(f"class {recorded} of cml_dffand B has no level shift in spec/cml.toml")
    print(f"merged-AND master at {point.label()}, B level shift below L1")
    failed = []
    for corner, swing_key in (("slow_1p08V_125C", "swing_mv"), ("slow_rppd_bcs", "swing_bcs_mv")):
        for shift_mv in sorted({0.0, 50.0, 100.0, 150.0, 200.0, 250.0, spec.level_shift_mv[recorded]}):
            figures = and_dc(point, corner, shift_mv, Path(args.out) / "classes" / corner / f"{shift_mv:g}", table)
            # the least tail current is stated at the drawn I0
            works = (figures["tail_vds_v"] >= least["tail_vds_v"]
                     and figures["tail_ua"] >= least["tail_current_ua"] * point.i0_ua / spec.i0_ua
                     and min(figures["and_high_mv"], -figures["and_low_mv"]) >= least[swing_key])
            print(f"{corner:16} shift {shift_mv:5.0f} mV: tail {figures['tail_vds_v']:.3f} V {figures['tail_ua']:.1f} uA, "
                  f"A.B = 1 {figures['and_high_mv']:.0f} mV, A.B = 0 {figures['and_low_mv']:.0f} mV "
                  f"{'meets' if works else 'misses'} the DC least figures")
            if shift_mv == spec.level_shift_mv[recorded] and not works:
                failed.append(corner)
    if failed:
        raise SizingError(f"B at class {recorded} misses the DC least figures at {', '.join(failed)}")


# report of a sweep

def sweep_table(rows, design_ghz):
    """reStructuredText list-table of the sweep, cheapest point first."""
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - point (I0 uA, swing mV, input um, clock um, buffer)",
             "     - f_max at slow (GHz)",
             "     - least swing per side at 2.0 / " f"{design_ghz:g} GHz (mV)",
             "     - core energy at 2.0 GHz (fJ)",
             "     - clock swing per side at 2.0 GHz (mV)",
             "     - DC swing at slow / bcs (mV)"]
    for row in sorted(rows, key=lambda row: (row["core_current_ua"], row["label"])):
        point = row["point"]
        runs = {round(run["frequency_ghz"], 6): run for run in row["runs"]}
        f_max = row["verdict"] if row["f_max_ghz"] is None else f"{row['f_max_ghz']:.3f}"
        two, design = runs.get(2.0), runs.get(round(design_ghz, 6))
        lines += [f"   * - {point['i0_ua']:g}, {point['swing_mv']:g}, {point['input_um']:g}, {point['clock_um']:g}, "
                  f"cml_buf_{point['buffer_drive']}",
                  f"     - {f_max}",
                  f"     - {two['least_swing_mv']:.0f} / {design['least_swing_mv']:.0f}",
                  f"     - {two['core_fj']:.0f}",
                  f"     - {two['clock_swing_mv']:.0f}",
                  f"     - {row['dc_swing_mv'][0]:.0f} / {row['dc_swing_mv'][1]:.0f}"]
    return lines


def scatter(rows, width=60, height=16):
    """Text plot of core energy at 2.0 GHz against f_max, over the range of f_max found."""
    found = [(row["f_max_ghz"], {round(run["frequency_ghz"], 6): run for run in row["runs"]}[2.0]["core_fj"])
             for row in rows if row["f_max_ghz"] is not None]
    if not found:
        return ["no point has an f_max"]
    xs, ys = [x for x, _ in found], [y for _, y in found]
    x_low, x_high = min(xs), max(xs)
    y_low, y_high = min(ys), max(ys)
    grid = [[" "] * (width + 1) for _ in range(height + 1)]
    for x, y in found:
        column = round((x - x_low) / max(x_high - x_low, 1e-9) * width)
        line = height - round((y - y_low) / max(y_high - y_low, 1e-9) * height)
        grid[line][column] = "*"
    text = [f"{y_high:7.0f} fJ |" + "".join(grid[0]).rstrip()]
    text += ["           |" + "".join(row).rstrip() for row in grid[1:-1]]
    text += [f"{y_low:7.0f} fJ |" + "".join(grid[-1]).rstrip(), "           +" + "-" * (width + 1),
             f"           {x_low:.2f} GHz{' ' * (width - 16)}{x_high:.2f} GHz"]
    return text


def report_main(args):
    table = settings()
    sections = []
    for name in ("sweep", "extended"):
        path = Path(args.out) / f"{name}.json"
        if not path.is_file():
            if name == "sweep":
                raise SizingError(f"no sweep results {path}; run make sizing first")
            continue
        data = json.loads(path.read_text())
        rows = data["rows"]
        title = "Sweep results" if name == "sweep" else "Extended grid"
        sections += [title, "-" * len(title), "",
                     f"{len(rows)} points at slow_1p08V_125C, {data['seconds']:.0f} s on {data['workers']} workers.", ""]
        sections += sweep_table(rows, table["design_ghz"]) + [""]
        sections += ["Core energy at 2.0 GHz against f_max at slow::", ""]
        sections += ["   " + line for line in scatter(rows)] + [""]
    text = [".. generated by python3 -m knurl.sizing report from the results of make sizing; do not edit", ""]
    Path(args.report).write_text("\n".join(text + sections))
    print(f"wrote {args.report}")


def confirm_main(args):
    """The chosen point's f_max at slow by the band search, then single runs at 0.95 and 1.05 of it,
    which must divide and must not."""
    table = settings()
    point = chosen_point(table)
    corner = "slow_1p08V_125C"
    _, trunks = trunks_for(point, table)
    out = Path(args.out) / "confirm"
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
        result = search(point, corner, pool, out, trunks, table)
        if result["f_max_ghz"] is None:
            raise SizingError(f"{point.label()} never divides at {corner}")
        f_max = result["f_max_ghz"]
        checks = list(pool.map(lambda share: point_run(point, corner, share * f_max * 1e9, out / f"at_{share:g}",
                                                       trunks), (0.95, 1.05)))
    print(f"{point.label()} at {corner}: f_max = {f_max:.3f} GHz")
    for share, check in zip((0.95, 1.05), checks):
        print(f"  at {share:g} x f_max ({check['frequency_ghz']:.3f} GHz): ratios {check['ratio_mc_low']}, "
              f"{check['ratio_mc_high']}, {check['ratio_mc_back']}, least swing {check['least_swing_mv']:.0f} mV, "
              f"{'passes' if check['passes'] else 'fails'}")
    if not checks[0]["passes"] or checks[1]["passes"]:
        raise SizingError("the fixed-frequency runs do not bracket the reported f_max")


def figures_main(args):
    """f_max at every corner, and the least swing and core energy at 2.0 GHz, of the [sizing] point
    beside the drawn point."""
    table = settings()
    points = [("sizing", chosen_point(table)), ("drawn", drawn_point())]
    corners = [corner.name for corner in cml_spec.load().corners]
    jobs = [(name, point, corner) for name, point in points for corner in corners]
    with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool, \
            ThreadPoolExecutor(max_workers=len(jobs)) as searchers:
        results = list(searchers.map(lambda job: search(job[1], job[2], pool, Path(args.out) / "figures" / job[0],
                                                        trunks_for(job[1], table)[1], table), jobs))
    for (name, point, corner), result in zip(jobs, results):
        two = [run for run in result["runs"] if abs(run["frequency_ghz"] - 2.0) < 1e-9][0]
        f_max = result["verdict"] if result["f_max_ghz"] is None else f"{result['f_max_ghz']:.3f} GHz"
        print(f"{name} {point.label()} at {corner}: f_max {f_max}, at 2.0 GHz least swing "
              f"{two['least_swing_mv']:.0f} mV per side, core {two['core_fj']:.0f} fJ, clock swing "
              f"{two['clock_swing_mv']:.0f} mV, ratios {two['ratio_mc_low']}/{two['ratio_mc_high']}/"
              f"{two['ratio_mc_back']}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="sizing bench of the 4/5 prescaler slice")
    parser.add_argument("command", choices=["sweep", "point", "dynamic", "calibrate", "floorplan", "classes", "report",
                                            "confirm", "figures", "wiring"])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--extended", action="store_true", help="the extended grid of [sizing.extended]")
    parser.add_argument("--report", default=str(ROOT / "doc" / "sizing_sweep.rst"))
    parser.add_argument("--pending", default=None, help="pending list whose sizing row is a listed miss")
    parser.add_argument("--assumed", default=str(EXTRACTED), help="extracted cml_latch that the bench read")
    args = parser.parse_args(argv)
    commands = {"sweep": sweep_main, "point": point_main, "dynamic": dynamic_main,
                "calibrate": calibrate_main, "floorplan": floorplan_main, "classes": classes_main,
                "report": report_main, "confirm": confirm_main, "figures": figures_main, "wiring": wiring_main}
    try:
        commands[args.command](args)
    except (SizingError, sweep.SweepError, measure.MeasureError, ngspice.SpiceError, channel.ChannelError,
            floorplan.FloorplanError, cml_spec.SpecError) as error:
        raise SystemExit(f"sizing: {error}")


# each net of a drawn cell and the latch nets whose wiring the bench gives it
WIRED = {
    "cml_latch": {net: (net,) for net in ("D", "D_N", "CK", "CK_N", "Q", "Q_N")},
    "cml_dff": {"D": ("D",), "D_N": ("D_N",), "CK": ("CK", "CK_N"), "CK_N": ("CK", "CK_N"), "M": ("Q", "D"),
                "M_N": ("Q_N", "D_N"), "Q": ("Q",), "Q_N": ("Q_N",)},
}


def net_totals(coupling):
    """Capacitance of each net to every other net and ground, in fF."""
    totals = {}
    for key, farads in coupling.items():
        for name in set(key):
            totals[name.upper()] = totals.get(name.upper(), 0.0) + farads * 1e15
    return totals


def wiring_table(assumed_path, drawn):
    """Rows (cell, net, assumed fF, drawn fF) for each drawn cell given as {cell: netlist path}."""
    assumed = net_totals(wiring(assumed_path))
    rows = []
    for cell, path in drawn.items():
        if cell not in WIRED:
            raise SizingError(f"the bench gives no wiring for {cell}")
        try:
            _, coupling = symmetry.read_netlist(path, cell)
        except symmetry.SymmetryError as error:
            raise SizingError(str(error)) from None
        totals = net_totals(coupling)
        for net, sources in WIRED[cell].items():
            if net not in totals:
                raise SizingError(f"{path} has no wiring on {net}")
            rows.append((cell, net, sum(assumed[source] for source in sources), totals[net]))
    return rows


def wiring_main(args):
    drawn = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in WIRED}
    print(f"wiring per net: drawn against the bench's latch wiring from {args.assumed}")
    for cell, net, assumed, found in wiring_table(args.assumed, drawn):
        print(f"{cell} {net}: assumed {assumed:.2f} fF, drawn {found:.2f} fF ({found / assumed - 1:+.0%})")


def floorplan_main(args):
    point = chosen_point()
    plan, _ = trunks_for(point)
    print(f"floorplan at {point.label()}")
    floorplan.report(plan)


def calibration(out, workers, corner="slow_1p08V_125C"):
    """Two bench latches at the drawn point against two extracted cml_latch cells, each pair as the
    toggle search's divide-by-2: top dividing frequency and least swing per side at 2.0 GHz."""
    from knurl import toggle
    table = settings()
    out = Path(out)
    model = out / "model" / "cml_latch.spice"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(f"* bench latch at {drawn_point().label()}, written by python3 -m knurl.sizing calibrate\n"
                     + latch_subckt("cml_latch", drawn_point(), wiring(), 1.0, table) + "\n")
    figures = {}
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool, ThreadPoolExecutor(max_workers=2) as searchers:
        results = list(searchers.map(lambda item: toggle.toggle("cml_latch", corner, pool, out / item[0], item[1]),
                                     [("extracted", EXTRACTED), ("model", model)]))
    for name, result in zip(("extracted", "model"), results):
        design = [entry for entry in result["points"] if abs(entry["frequency_ghz"] - 2.0) < 1e-9]
        if not design:
            raise SizingError(f"the {name} divide-by-2 has no run at 2.0 GHz")
        figures[name] = {"rate_ghz": result["rate_ghz"], "least_swing_mv": design[0]["least_swing_mv"]}
    return figures


def agreement(figures, tolerance_pct):
    """Per figure, the model's difference from the extracted cells in percent, and whether it is within."""
    rows = {}
    for key in ("rate_ghz", "least_swing_mv"):
        extracted, model = figures["extracted"][key], figures["model"][key]
        if not extracted or extracted <= 0:
            raise SizingError(f"extracted {key} is {extracted!r}")
        difference = (model - extracted) / extracted * 100
        rows[key] = (extracted, model, difference, abs(difference) <= tolerance_pct)
    return rows


def calibrate_main(args):
    table = settings()
    figures = calibration(Path(args.out) / "calibration", args.workers)
    failed = []
    for key, (extracted, model, difference, within) in agreement(figures, table["calibration_pct"]).items():
        print(f"{'met ' if within else 'FAIL'} {key}: extracted {extracted:.4g}, bench {model:.4g}, "
              f"{difference:+.1f}% (within {table['calibration_pct']:g}%)")
        if not within:
            failed.append(key)
    if failed:
        raise SizingError(f"the bench latch differs from the extracted cml_latch in {', '.join(failed)}")


if __name__ == "__main__":
    sys.exit(main())
