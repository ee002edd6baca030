from tayprim import devices
from tayprim import pattern as patterns
from tayprim.devices import DeviceError

PATTERNS = ("interdigitated", "2d")


def default_nets(kind, labels):
    nets = {"gate": "G", "source": devices.SUPPLIES[kind], "supply": devices.SUPPLIES[kind]}
    nets.update({f"drain_{label.lower()}": f"D{label}" for label in labels})
    return nets


def mirror(layout, name, kind, finger_width, length, ratio, pattern="interdigitated", dummies=1, nets=None,
           rows=2, stack=1):
    """Current mirror of one-finger units in the integer ratio given, all gates on one net.

    Device A is the first ratio entry; the diode connection of the reference comes from the nets,
    for example {"gate": "IREF", "drain_a": "IREF"}. With stack N each unit is N gates of length / N in series.
    """
    if kind not in devices.KINDS:
        raise DeviceError(f"kind must be one of {sorted(devices.KINDS)}, not {kind!r}")
    if pattern not in PATTERNS:
        raise DeviceError(f"pattern must be one of {PATTERNS}, not {pattern!r}")
    try:
        counts = patterns.ratio_counts(list(ratio) if isinstance(ratio, tuple) else ratio)
    except patterns.PatternError as error:
        raise DeviceError(f"bad mirror ratio {ratio!r}: {error}") from error
    if len(counts) < 2:
        raise DeviceError(f"a mirror needs two or more ratio entries, not {ratio!r}")
    chosen = default_nets(kind, counts)
    unknown = sorted(set(nets or {}) - set(chosen))
    if unknown:
        raise DeviceError(f"unknown net keys {unknown}; the keys are {sorted(chosen)}")
    chosen.update(nets or {})
    try:
        units = patterns.common_centroid(counts, 1 if pattern == "interdigitated" else rows, dummies)
    except patterns.PatternError as error:
        raise DeviceError(f"no {pattern} pattern for ratio {ratio!r}: {error}") from error
    unit_nets = {label: (chosen[f"drain_{label.lower()}"], chosen["gate"], chosen["source"]) for label in counts}
    group = devices.matched_group(layout, name, kind, finger_width, length, units, unit_nets, chosen["supply"],
                                  stack=stack)
    return devices.primitive(layout, group)
