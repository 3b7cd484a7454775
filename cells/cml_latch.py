from knurl import pairs

NAME = "cml_latch"

PIN_USE = pairs.pin_use(("D", "CK"), ("Q",))
PINS = pairs.pin_pairs(PIN_USE)

# clock buffer, then the latch, transparent while CK is high
STAGES = (
    pairs.clock_buffer(),
    pairs.stage(
        pairs.pair("hold", "ML Q_N Q SB", "MLN Q Q_N SB"),
        pairs.pair("input", "MD Q_N D SA", "MDN Q D_N SA"),
        pairs.pair("clock", "MCK SA CKI TAIL", "MCKN SB CKI_N TAIL"),
        pairs.pair("tail", "MT TAIL VBN VSS", "MT TAIL VBN VSS"),
        loads="RRL Q_N RRR Q",
    ),
)


def build(rules, at=None):
    return pairs.build(NAME, STAGES, PINS, rules, at)
