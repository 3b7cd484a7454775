from knurl import pairs

NAME = "cml_dff"

PIN_USE = pairs.pin_use(("D", "CK"), ("Q",))
PINS = pairs.pin_pairs(PIN_USE)

# the clock buffer, then the master, transparent while CK is low, then the slave
STAGES = (
    pairs.clock_buffer(),
    pairs.stage(
        pairs.pair("hold", "MLM M_N M SBM", "MLNM M M_N SBM"),
        pairs.pair("input", "MDM M_N D SAM", "MDNM M D_N SAM"),
        pairs.pair("clock", "MCKM SAM CKI_N TM", "MCKNM SBM CKI TM"),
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
