import json
from concurrent.futures import ThreadPoolExecutor

from knurl import toggle as toggle_search

CELL = "cml_latch"
FLIP_FLOP = "cml_dff"
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"
CORNERS = {TYPICAL: (1.2, 25.0), SLOW: (1.08, 125.0)}

# five slews by four loads, so a transposed table cannot pass for a right one
SLEWS = [0.02, 0.06, 0.12, 0.22, 0.4]
LOADS = [0.001, 0.006, 0.016, 0.035]
ARCS = [
    ("Q", "D", "positive_unate", "combinational"),
    ("Q_N", "D", "negative_unate", "combinational"),
    ("Q", "CK", "non_unate", "rising_edge"),
    ("Q_N", "CK", "non_unate", "rising_edge"),
]
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")
TRANSPARENT = ("CK&!D&!IQ", "CK&D&IQ")
OPAQUE = ("!CK&!D&IQ", "!CK&D&!IQ")

# the flip-flop's slave is transparent while CK is high; each state is taken as a latch's
FLIP_FLOP_ARCS = ARCS[2:]
FLIP_FLOP_STATES = ("CK&D&IQ", "CK&!D&!IQ", "!CK&D&!IQ", "!CK&!D&IQ")


# the slew index moves the third decimal, the load index the fourth
def grid(base):
    return [[round(base + 0.001 * row + 0.0001 * column, 6) for column in range(len(LOADS))]
            for row in range(len(SLEWS))]


def line(middle, step=0.002):
    return [round(middle + step * (position - len(SLEWS) // 2), 6) for position in range(len(SLEWS))]


def arc(number, pin, related, sense, kind):
    entry = {"pin": pin, "related": related, "sense": sense, "type": kind,
             "slews_ns": list(SLEWS), "loads_pf": list(LOADS)}
    for table_number, name in enumerate(DELAY_TABLES):
        entry[name] = grid(0.1 * (number + 1) + 0.02 * table_number)
    for table_number, name in enumerate(ENERGY_TABLES):
        entry[name] = grid(20.0 + 10.0 * table_number + number)
    return entry


def constraint(kind, data_rises, middle):
    return {"kind": kind, "data_rises": data_rises, "slews_ns": list(SLEWS), "steps": 59,
            "values_ns": line(middle)}


def capacitance(mean):
    return {"count": 20, "least": round(mean * 0.8, 6), "mean": mean, "most": round(mean * 1.2, 6)}


def result(corner=TYPICAL):
    vdd, temp = CORNERS[corner]
    return {
        "cell": CELL,
        "corner": corner,
        "vdd": vdd,
        "temp": temp,
        "arcs": [arc(number, *fields) for number, fields in enumerate(ARCS)],
        "constraints": [
            constraint("setup", True, 0.013),
            constraint("setup", False, 0.0098),
            constraint("hold", True, -0.008),
            constraint("hold", False, -0.006),
        ],
        "capacitance_pf": {"CK": capacitance(0.027), "CK_N": capacitance(0.0272), "D": capacitance(0.0158),
                           "D_N": capacitance(0.0159), "VBN": capacitance(0.141)},
        "input_energy": [
            {"pin": "D", "when": "!CK", "slews_ns": list(SLEWS), "rise": [1.5, 2.5, 3.5, 4.5, 5.5],
             "fall": [-0.5, -1.5, -2.5, -3.5, -4.5]},
            {"pin": "CK", "when": "(D&IQ)|(!D&!IQ)", "slews_ns": list(SLEWS), "rise": [-3.7, -4.0, -4.5, -6.1, -8.3],
             "fall": [0.9, 0.6, 0.2, -0.4, -3.1]},
        ],
        "static": {
            "cell_current_ua": {OPAQUE[0]: 150.0, OPAQUE[1]: 150.0, TRANSPARENT[0]: 97.0, TRANSPARENT[1]: 104.0},
            "leakage_nw": {OPAQUE[0]: 240000.0, OPAQUE[1]: 240000.0, TRANSPARENT[0]: 230000.0,
                           TRANSPARENT[1]: 230000.0},
            "swing_mv": {OPAQUE[0]: 200.0, OPAQUE[1]: 200.0, TRANSPARENT[0]: 293.0, TRANSPARENT[1]: 281.0},
        },
    }


def flip_flop_result(corner=TYPICAL):
    data = result(corner)
    data["cell"] = FLIP_FLOP
    data["arcs"] = [arc(number, *fields) for number, fields in enumerate(FLIP_FLOP_ARCS)]
    data["constraints"] = [
        constraint("setup", True, 0.054),
        constraint("setup", False, 0.0512),
        constraint("hold", True, -0.0529),
        constraint("hold", False, -0.0501),
    ]
    data["capacitance_pf"] = {"CK": capacitance(0.0435), "CK_N": capacitance(0.0425), "D": capacitance(0.013),
                              "D_N": capacitance(0.0132), "VBN": capacitance(0.247)}
    data["input_energy"].append({"pin": "D", "when": "CK", "slews_ns": list(SLEWS),
                                 "rise": [0.2, 0.1, -0.3, -0.5, -2.1], "fall": [-0.3, -0.5, -0.8, -1.3, -3.1]})
    data["static"] = {
        "cell_current_ua": dict(zip(FLIP_FLOP_STATES, (200.2, 200.3, 199.9, 199.8))),
        "leakage_nw": dict(zip(FLIP_FLOP_STATES, (360100.0, 360200.0, 359900.0, 359800.0))),
        "swing_mv": dict(zip(FLIP_FLOP_STATES, (299.2, 299.3, 297.6, 297.5))),
    }
    return data


def toggle(corner=TYPICAL, rate=1.8046875, energy=110.89):
    return {"cell": CELL, "corner": corner, "design_ghz": 2.0, "least_swing_mv": 250.0, "band_top_ghz": 1.5,
            "rate_ghz": rate, "energy_fj_at_design": energy, "grid_ghz": [0.5, 1.0, 1.5, 2.0],
            "passed": [True, True, True, False], "points": []}


def save(folder, data, corner=None, cell=CELL):
    path = folder / cell / f"{corner or data['corner']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1))
    return path


def lef(folder, width=12.5, height=4.0, cell=CELL):
    path = folder / f"{cell}.lef"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(f"VERSION 5.8 ;\nMACRO {cell}\n  CLASS BLOCK ;\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    return path


AND_FLIP_FLOP = "cml_dffand"
AND_STATES = ("CK&A&B&IQ", "CK&!A&B&!IQ", "!CK&A&B&!IQ", "!CK&!A&B&IQ", "CK&!A&!B&!IQ", "!CK&A&!B&IQ")


def and_flip_flop_result(corner=TYPICAL):
    data = flip_flop_result(corner)
    data["cell"] = AND_FLIP_FLOP
    # the pins' constraints lie apart, so that one written on the other pin cannot pass
    data["constraints"] = [dict(constraint(kind, rises, middle), pin=pin) for pin, kind, rises, middle in [
        ("A", "setup", True, -0.054), ("A", "setup", False, -0.0613), ("A", "hold", True, 0.0677),
        ("A", "hold", False, 0.0782), ("B", "setup", True, 0.0295), ("B", "setup", False, 0.0025),
        ("B", "hold", True, -0.0081), ("B", "hold", False, 0.0099)]]
    data["capacitance_pf"] = {"A": capacitance(0.0221), "A_N": capacitance(0.0222), "B": capacitance(0.0179),
                              "B_N": capacitance(0.0155), "CK": capacitance(0.0091), "CK_N": capacitance(0.0092),
                              "VBN": capacitance(0.262)}
    data["input_energy"] = [
        {"pin": "A", "when": "!CK&B", "slews_ns": list(SLEWS), "rise": [1.2, 1.1, 1.0, 0.9, 0.8],
         "fall": [-2.7, -2.6, -2.5, -2.4, -2.3]},
        {"pin": "B", "when": "!CK&A", "slews_ns": list(SLEWS), "rise": [-12.4, -12.3, -12.2, -12.1, -12.0],
         "fall": [10.2, 10.3, 10.4, 10.5, 10.6]},
        {"pin": "CK", "when": "(A&B&IQ)|(!A&!IQ)|(!B&!IQ)", "slews_ns": list(SLEWS),
         "rise": [-2.0, -2.1, -2.2, -2.3, -2.4], "fall": [-5.8, -5.7, -5.6, -5.5, -5.4]},
        {"pin": "A", "when": "CK", "slews_ns": list(SLEWS), "rise": [-0.4, -0.5, -0.6, -0.7, -0.8],
         "fall": [-0.2, -0.3, -0.4, -0.5, -0.6]},
        {"pin": "B", "when": "CK", "slews_ns": list(SLEWS), "rise": [0.36, 0.37, 0.38, 0.39, 0.4],
         "fall": [0.38, 0.39, 0.4, 0.41, 0.42]},
    ]
    data["static"] = {
        "cell_current_ua": dict(zip(AND_STATES, (450.1, 450.2, 449.9, 449.8, 450.3, 450.0))),
        "leakage_nw": dict(zip(AND_STATES, (720100.0, 720200.0, 719900.0, 719800.0, 720300.0, 720000.0))),
        "swing_mv": dict(zip(AND_STATES, (299.2, 299.3, 297.6, 297.5, 298.1, 297.9))),
    }
    return data


def rates_either_side(cell, corner, rate, folder, netlist, workers=2):
    """Divide-by-2 runs of a cell at 0.95 and 1.05 times its toggle rate, two at a time."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda name, share: toggle_search.point(cell, corner, share * rate, folder / name, netlist),
                             ("under", "over"), (0.95, 1.05)))
