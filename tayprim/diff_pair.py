from tayprim import devices, pattern
from tayprim.devices import DeviceError

# One finger 20% wider must move its side's merged width by 2% or more, twice signoff's 1% LVS
# tolerance on sizes, so that LVS catches a single wrong finger.
MAX_FINGERS_PER_SIDE = 10
ORDERS = ("ABBA", "2d")
NET_KEYS = ("gate_a", "gate_b", "drain_a", "drain_b", "source", "supply")
# The two gate buses run this far apart (um). At the rules' spacing, cfc_ota's extraction gave
# 9 fF between them over its 38 um pair, a load on a high-impedance input such as VPK.
GATE_BUS_SPACE = 2.0


def default_nets(kind):
    return {"gate_a": "INA", "gate_b": "INB", "drain_a": "DA", "drain_b": "DB", "source": "TAIL",
            "supply": devices.SUPPLIES[kind]}


def diff_pair(layout, name, kind, finger_width, length, fingers_per_side, order="ABBA", dummies=1,
              nets=None, rows=2, stack=1):
    """Differential pair of one-finger units, side A and side B, with dummies at both row ends and a tap ring.

    With stack N each unit is N gates of length / N in series.
    """
    if kind not in devices.KINDS:
        raise DeviceError(f"kind must be one of {sorted(devices.KINDS)}, not {kind!r}")
    if isinstance(fingers_per_side, bool) or not isinstance(fingers_per_side, int) or fingers_per_side < 1:
        raise DeviceError(f"fingers_per_side must be a positive integer, not {fingers_per_side!r}")
    if fingers_per_side > MAX_FINGERS_PER_SIDE:
        raise DeviceError(f"{fingers_per_side} fingers per side is over {MAX_FINGERS_PER_SIDE}; "
                          "a widened finger would then move the merged width by under 2%")
    if order not in ORDERS:
        raise DeviceError(f"order must be one of {ORDERS}, not {order!r}")
    chosen = default_nets(kind)
    unknown = sorted(set(nets or {}) - set(NET_KEYS))
    if unknown:
        raise DeviceError(f"unknown net keys {unknown}; the keys are {NET_KEYS}")
    chosen.update(nets or {})

    counts = {"A": fingers_per_side, "B": fingers_per_side}
    try:
        units = pattern.common_centroid(counts, 1 if order == "ABBA" else rows, dummies)
    except pattern.PatternError as error:
        raise DeviceError(f"no {order} pattern for {fingers_per_side} fingers per side: {error}") from error
    unit_nets = {"A": (chosen["drain_a"], chosen["gate_a"], chosen["source"]),
                 "B": (chosen["drain_b"], chosen["gate_b"], chosen["source"])}
    group = devices.matched_group(layout, name, kind, finger_width, length, units, unit_nets, chosen["supply"],
                                  gate_space=GATE_BUS_SPACE, stack=stack)
    return devices.primitive(layout, group)
