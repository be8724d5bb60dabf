"""Joins the parallel fingers of an extracted netlist into the schematic's multi-finger devices.

Magic's extraction gives one device a finger. Fingers with the same model, length, finger width,
gate, bulk and pair of source/drain nets are one device in parallel; they are joined into devices
of as many fingers as the schematic's devices of that model and finger size have (the largest
that fits first), their junction areas summed. A transistor whose four terminals are one net (a
dummy) carries no current and moves no charge, and is left out. Resistors, capacitors and every
parasitic capacitor pass through unchanged.

    python3 tools/merge_fingers.py EXTRACTED.spice OUT.spice ip/*.spice
"""
import collections
import pathlib
import re
import sys


class MergeError(Exception):
    """A netlist line that cannot be read."""


SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with its scale suffix (2.16k, 0.5u); anything else is an error."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not found:
        raise MergeError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2) or ""]


def params(words):
    """key=value words as floats."""
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        found[key.lower()] = number(value)
    return found


def lines(text):
    """The netlist's lines with continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def finger_counts(schematics):
    """(model, finger width, length) -> the finger counts of the schematic's devices of that size."""
    counts = collections.defaultdict(set)
    for text in schematics:
        for line in lines(text):
            words = line.split()
            if not words or not words[0].lower().startswith("x") or "fet" not in line:
                continue
            plain = [word for word in words[1:] if "=" not in word]
            size = params(word for word in words if "=" in word)
            if "w" not in size or "l" not in size:
                continue
            nf = int(size.get("nf", 1))
            counts[(plain[-1].lower(), round(size["w"] / nf, 2), round(size["l"], 3))].add(nf)
    return counts


def chunks(count, allowed):
    """Splits count fingers into devices: the largest allowed count that fits first, else one."""
    sizes = []
    while count:
        size = max((n for n in allowed if n <= count), default=1)
        sizes.append(size)
        count -= size
    return sizes


def merge(text, counts):
    """The netlist with its fingers joined and its dummies left out."""
    out, groups = [], collections.defaultdict(list)
    for line in lines(text):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or "fet_" not in line:
            out.append(line)
            continue
        if len(words) < 7:
            raise MergeError(f"a transistor line with too few words: {line!r}")
        name, drain, gate, source, bulk, model = words[:6]
        size = params(words[6:])
        if drain == gate == source == bulk:
            continue
        flip = drain > source
        ends = (source, drain) if flip else (drain, source)
        key = (model, gate, bulk, ends, round(size["l"], 3), round(size["w"], 2))
        if key not in groups:
            out.append(key)
        groups[key].append((name, size, flip))
    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        model, gate, bulk, (drain, source), length, width = item
        fingers = groups[item]
        allowed = set().union(*(nfs for (m, w, l), nfs in counts.items()
                                if m == model.lower() and l == length and abs(w - width) <= 0.01 * w)) or {1}
        start = 0
        for size in chunks(len(fingers), allowed):
            part = fingers[start:start + size]
            start += size
            total = collections.Counter()
            for _, p, flip in part:
                total["ad"] += p.get("as" if flip else "ad", 0.0)
                total["as"] += p.get("ad" if flip else "as", 0.0)
                total["pd"] += p.get("ps" if flip else "pd", 0.0)
                total["ps"] += p.get("pd" if flip else "ps", 0.0)
                total["w"] += p["w"]
            merged.append(f"{part[0][0]} {drain} {gate} {source} {bulk} {model} ad={total['ad']:.6g} "
                          f"pd={total['pd']:.6g} as={total['as']:.6g} ps={total['ps']:.6g} "
                          f"w={total['w']:.6g} l={length:g} nf={size}")
    return "\n".join(merged)


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip().split("\n\n")[-1].strip(), file=sys.stderr)
        return 2
    source, target, schematics = pathlib.Path(argv[1]), pathlib.Path(argv[2]), argv[3:]
    try:
        counts = finger_counts(pathlib.Path(path).read_text() for path in schematics)
        text = merge(source.read_text(), counts)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    target.write_text("* joined by tools/merge_fingers.py from " + source.name + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
