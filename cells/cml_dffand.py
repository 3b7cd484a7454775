from knurl import pairs

NAME = "cml_dffand"

PIN_USE = pairs.pin_use(("A", "B", "CK"), ("Q",))
PINS = pairs.pin_pairs(PIN_USE)

# the clock buffer, then the merged-AND master, transparent while CK is low, then the slave. In the
# master the B pair steers the track current to the A pair (MBM) or onto M (MBNM). The dummies,
# each gate on its own source, mirror them: MBDM drains M_N and MBEM drains SAM.
STAGES = (
    pairs.clock_buffer(),
    pairs.stage(
        pairs.pair("hold", "MLM M_N M SBM", "MLNM M M_N SBM"),
        pairs.pair("a_pair", "MAM M_N A SAM", "MANM M A_N SAM"),
        pairs.pair("b_pair", "MBM SAM B SCM", "MBNM M B_N SCM"),
        pairs.pair("b_dummy", "MBDM M_N SCM SCM", "MBEM SAM SCM SCM"),
        pairs.pair("clock", "MCKM SCM CKI_N TM", "MCKNM SBM CKI TM"),
        pairs.pair("tail", "MTM TM VBN VSS", "MTM TM VBN VSS"),
        loads="RML M_N RMR M",
    ),
    pairs.stage(
        pairs.pair("hold", "MLS Q_N Q SBS", "MLNS Q Q_N SBS"),
        pairs.pair("input", "MDS Q_N M SAS", "MDNS Q M_N SAS"),
        pairs.pair("clock", "MCKS SAS CKI TS", "MCKNS SBS CKI_N TS"),
        pairs.pair("tail", "MTS TS VBN VSS", "MTS TS VBN VSS"),
        loads="RSL Q_N RSR Q",
    ),
)


def build(rules, at=None):
    return pairs.build(NAME, STAGES, PINS, rules, at)
