# Fc DAC strings written by the fitter

UNIT = "rppd w=0.5u l=13.5u b=0"


def string(name, start, end, count):
    """Lines of a series string of `count` unit resistors from start to end."""
    nodes = [start] + [f"{name}_{index}" for index in range(1, count)] + [end]
    return [f"x{name}_{index + 1} {nodes[index]} {nodes[index + 1]} vss {UNIT}" for index in range(count)]


def strings(counts, signs, note):
    """The block between the fitted-tap markers.

    counts holds the k0 string and the four taps, signs the tap polarities
    (+1 pulls sp toward vrefp while the tap input is high). A zero count
    leaves the tap open.
    """
    if len(counts) != 5 or len(signs) != 4:
        raise ValueError("expected a k0 count, four tap counts and four signs")
    if counts[0] < 1:
        raise ValueError("the k0 string needs at least one unit")
    lines = [f"* {note}", "* Each unit is 7.0 kohm, narrow to keep the string's own RC short.",
             f"* k0, {counts[0]} units"]
    lines += string("rk0p", "outp", "sp", counts[0]) + string("rk0n", "outn", "sn", counts[0])
    for tap, (count, sign) in enumerate(zip(counts[1:], signs)):
        if count == 0:
            lines.append(f"* tap {tap}, left open")
            continue
        if sign not in (1, -1):
            raise ValueError(f"tap {tap} has sign {sign}")
        polarity = "positive" if sign > 0 else "negative"
        to_sp, to_sn = (f"d{tap}h", f"d{tap}l") if sign > 0 else (f"d{tap}l", f"d{tap}h")
        lines.append(f"* tap {tap}, {count} units, {polarity}")
        lines += string(f"r{tap}p", to_sp, "sp", count) + string(f"r{tap}n", to_sn, "sn", count)
    return "\n".join(lines) + "\n"
