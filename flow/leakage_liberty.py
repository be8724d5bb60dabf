"""A copy of a Liberty file whose cell areas are another library's leakage (nW), for synthesis."""
import re
import sys


def leakage(text):
    found = {}
    for match in re.finditer(r'cell \("([^"]+)"\)', text):
        value = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", text[match.end():match.end() + 4000])
        if value:
            found[match.group(1)] = float(value.group(1))
    return found


def convert(source, leaky):
    """The source library's lines with each cell's area replaced; and how many were replaced."""
    power = leakage(leaky)
    lines, cell, replaced = [], None, 0
    for line in source.splitlines(keepends=True):
        name = re.match(r'\s*cell \("([^"]+)"\)', line)
        if name:
            cell = name.group(1)
        area = re.match(r"(\s*)area\s*:\s*[0-9.eE+-]+\s*;", line)
        if area and cell in power:
            # a floor keeps zero-leakage cells from being free
            line = f"{area.group(1)}area : {power[cell] + 0.1:.4f};\n"
            replaced += 1
            cell = None
        lines.append(line)
    return "".join(lines), replaced


def main(source, leaky, target, least=300):
    text, replaced = convert(open(source).read(), open(leaky).read())
    if replaced < least:
        sys.exit(f"leakage_liberty: {replaced} cell areas replaced, fewer than {least}")
    open(target, "w").write(text)


if __name__ == "__main__":
    main(*sys.argv[1:4])
