import argparse
import sys
from pathlib import Path

import numpy as np

from knurl import config, measure, ngspice, pairs, rules as kit_rules
from knurl.benchdeck import fixture_lines
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "driver"
STAGE = "knurl_buffer_stage"

# shares of the swing at which the edge is sampled; 0 and 1 are the first and last 1%
SHARES = (0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 1.0)
END_SHARE = 0.01


class DriverError(Exception):
    pass


def sizes():
    """Input pair, tail and loads of the buffer stage: those of a pair cell's input side at the
    point of spec/cml.toml."""
    size = pairs.sizes(pairs.point(), kit_rules.load())
    count, finger, length = size["input"]
    tail_count, tail_finger, tail_length = size["tail"]
    width, load_length = size["load"]
    return {"pair": {"w": round(count * finger, 4), "l": length, "ng": count},
            "tail": {"w": round(2 * tail_count * tail_finger, 4), "l": tail_length, "ng": 2 * tail_count},
            "load": {"w": width, "l": load_length}}


def stage_subckt(name=STAGE, shift_ohm=0.0):
    """One CML buffer stage; shift_ohm puts a common-mode resistor between VDD and both loads."""
    size = sizes()
    pair, tail, load = size["pair"], size["tail"], size["load"]
    top = "VDD" if shift_ohm <= 0 else "TOP"
    lines = [
        f".subckt {name} A A_N Y Y_N VBN VDD VSS",
        f"XMA Y_N A TAIL VSS sg13_lv_nmos w={pair['w']:g}u l={pair['l']:g}u ng={pair['ng']}",
        f"XMB Y A_N TAIL VSS sg13_lv_nmos w={pair['w']:g}u l={pair['l']:g}u ng={pair['ng']}",
        f"XMT TAIL VBN VSS VSS sg13_lv_nmos w={tail['w']:g}u l={tail['l']:g}u ng={tail['ng']}",
        f"XRA {top} Y_N VSS rppd w={load['w']:g}u l={load['l']:g}u",
        f"XRB {top} Y VSS rppd w={load['w']:g}u l={load['l']:g}u",
    ]
    if shift_ohm > 0:
        lines.append(f"RCM VDD TOP {shift_ohm:g}")
    lines.append(".ends")
    return "\n".join(lines)


def edge_shape(time, value, start, stop):
    """Normalised edge: times (relative to the 50% crossing) at SHARES of the settled swing."""
    before = measure.value_at(time, value, start)
    after = measure.value_at(time, value, stop)
    swing = after - before
    if abs(swing) < 0.05:
        raise DriverError(f"the stage output moves only {swing * 1e3:.3g} mV")
    rising = swing > 0
    moments = []
    for share in SHARES:
        target = min(max(share, END_SHARE), 1 - END_SHARE)
        moments.append(measure.crossing(time, value, before + target * swing, rising, start, stop))
    middle = moments[SHARES.index(0.5)]
    return [moment - middle for moment in moments]


def measure_waveform(corner_name="typ_1p20V_25C", folder=OUT, netlist=None):
    """Edges of a buffer stage driven by a buffer stage, loaded by one cml_latch data pair."""
    corner = cml_spec.load().corner(corner_name)
    data = config.load()
    setup = config.cell("cml_latch", data)
    netlist = Path(netlist or ROOT / "build" / "extracted" / "cml_latch.spice")
    if not netlist.is_file():
        raise DriverError(f"no extracted netlist {netlist}; run signoff extract first")
    low = config.level(setup.levels["D"][0], corner.vdd)
    high = config.level(setup.levels["D"][1], corner.vdd)
    ck_high = config.level(setup.levels["CK"][1], corner.vdd)
    ck_low = config.level(setup.levels["CK"][0], corner.vdd)
    rise_at, fall_at, stop = 0.5e-9, 3.5e-9, 6.5e-9
    ramp = 10e-12

    lines = [f"* buffer stage edge at {corner.name}"] + ngspice.header(corner)
    lines += [f".include {path.resolve()}" for path in config.includes(data) + [netlist]]
    lines += [stage_subckt(), f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += fixture_lines(setup, "vdd")
    lines += [
        f"va a 0 pwl(0 {low:g} {rise_at:.4e} {low:g} {rise_at + ramp:.4e} {high:g} {fall_at:.4e} {high:g} "
        f"{fall_at + ramp:.4e} {low:g})",
        f"va_n a_n 0 pwl(0 {high:g} {rise_at:.4e} {high:g} {rise_at + ramp:.4e} {low:g} {fall_at:.4e} {low:g} "
        f"{fall_at + ramp:.4e} {high:g})",
        f"x1 a a_n b b_n vbn vdd vss {STAGE}",
        f"x2 b b_n y y_n vbn vdd vss {STAGE}",
        f"vck ck 0 {ck_high:g}",
        f"vck_n ck_n 0 {ck_low:g}",
        "xload y y_n ck ck_n q q_n vbn vdd vss cml_latch",
        ".option klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set numdgt=15",
        f"tran 0.5e-12 {stop:.4e} 0 1e-12",
        "wrdata wave.txt v(y) v(y_n)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    ngspice.run("\n".join(lines), folder)
    table = ngspice.read_table(Path(folder) / "wave.txt", ["y", "y_n"])
    time, output = table["time"], table["y"]
    rise = edge_shape(time, output, rise_at, fall_at)
    fall = edge_shape(time, output, fall_at, stop)
    shape = [(r + f) / 2 for r, f in zip(rise, fall)]
    low_time = np.interp(0.2, SHARES, shape)
    high_time = np.interp(0.8, SHARES, shape)
    slew = high_time - low_time
    points = [[round((moment - shape[0]) / slew, 4), share] for moment, share in zip(shape, SHARES)]
    return {"points": points, "slew_ps": slew * 1e12,
            "rise_slew_ps": (np.interp(0.8, SHARES, rise) - np.interp(0.2, SHARES, rise)) * 1e12,
            "fall_slew_ps": (np.interp(0.8, SHARES, fall) - np.interp(0.2, SHARES, fall)) * 1e12}


def toml_line(points):
    return "waveform = [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in points) + "]"


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the edge of a CML buffer stage as the driver waveform")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        result = measure_waveform(args.corner, Path(args.out))
    except (DriverError, measure.MeasureError, ngspice.SpiceError, config.ConfigError, cml_spec.SpecError) as error:
        raise SystemExit(f"driver: {error}")
    print(f"# buffer stage into one cml_latch data pair at {args.corner}: 20-80% slew "
          f"{result['slew_ps']:.1f} ps (rise {result['rise_slew_ps']:.1f}, fall {result['fall_slew_ps']:.1f})")
    print(toml_line(result["points"]))


if __name__ == "__main__":
    sys.exit(main())
