"""Register codes that the lane runs with, and the top-level pins they drive."""

WIDTHS = {"term": 6, "ffe": 3, "fb1": 3, "fb2": 3, "trim": 5, "mode": 1}
PIN_PREFIX = {"term": "term_c", "ffe": "ffe_t", "fb1": "fb1_b", "fb2": "fb2_b", "trim": "trim_b", "mode": "mode"}

# mode is 1 for PAM4 and 0 for NRZ
MODES = {"nrz": 0, "pam4": 1}

# Reset values of the register block. The lane and the blocks bench replace term with the code
# that calibration finds at their corner and ffe with the code that the model chose at ss, and
# keep the feedback codes.
DEFAULTS = {"term": 32, "ffe": 3, "fb1": 4, "fb2": 4, "trim": 15, "mode": 0}

# The termination's segments switch with PMOS devices at vdd and the cell has no vss, so its
# pins are driven low to turn a segment on.
ACTIVE_LOW = {"term"}


def defaults():
    return dict(DEFAULTS)


def check(settings):
    for name, width in WIDTHS.items():
        value = settings[name]
        if not isinstance(value, int) or not 0 <= value < 2 ** width:
            raise ValueError(f"{name} code {value!r} does not fit in {width} bits")


def code_nodes(settings):
    """Each code bit as (pin, bit), LSB first."""
    check(settings)
    return [(pin_name(name, bit), ((settings[name] >> bit) & 1) ^ (name in ACTIVE_LOW))
            for name, width in WIDTHS.items() for bit in range(width)]


def pin_name(name, bit):
    """A one-bit code is a pin of its own name, and a wider one takes its bit number."""
    return PIN_PREFIX[name] if WIDTHS[name] == 1 else f"{PIN_PREFIX[name]}{bit}"


def top_ports():
    return " ".join(pin_name(name, bit) for name, width in WIDTHS.items() for bit in range(width))
