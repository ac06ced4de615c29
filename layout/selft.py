import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted"
TARGET = ROOT / "build" / "selft0"
NPN = re.compile(r"(?i)^x\S*(\s+\S+){4}\s+npn13g2\b")


def without_self_heating(text, name):
    """signoff's extraction of a cell with selft=0 on every npn13G2, and nothing else changed."""
    lines = text.splitlines()
    if not any(re.match(rf"(?i)\.subckt\s+{re.escape(name)}\b", line) for line in lines):
        raise ValueError(f"the extraction holds no subcircuit {name}")
    count = 0
    for index, line in enumerate(lines):
        if NPN.match(line):
            if re.search(r"(?i)\bselft\s*=", line):
                raise ValueError(f"line {index + 1} already sets selft: {line.strip()}")
            lines[index] = line.rstrip() + " selft=0"
            count += 1
    if count == 0:
        raise ValueError(f"the extraction of {name} holds no npn13G2")
    header = f"* selft=0 added to {count} npn13G2 by layout/selft.py, from build/extracted/{name}.spice"
    return "\n".join([header, *lines]) + "\n", count


def main(names):
    if not names:
        print("error: selft: no cell named", file=sys.stderr)
        return 2
    TARGET.mkdir(parents=True, exist_ok=True)
    for name in names:
        source = SOURCE / f"{name}.spice"
        try:
            text, count = without_self_heating(source.read_text(), name)
        except (OSError, ValueError) as error:
            print(f"error: selft: {name}: {error}", file=sys.stderr)
            return 1
        (TARGET / f"{name}.spice").write_text(text)
        print(f"wrote build/selft0/{name}.spice, selft=0 on {count} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
