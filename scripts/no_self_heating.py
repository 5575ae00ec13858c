#!/usr/bin/env python3
"""Copy an extracted netlist with selft=0 put back on every npn13g2 instance."""

import re
import sys
from pathlib import Path

NPN = re.compile(r"^(X\S+\s.*\bnpn13g2\b.*?)\s*$", re.IGNORECASE)


def main(source, target):
    lines = Path(source).read_text().splitlines()
    count = 0
    for index, line in enumerate(lines):
        match = NPN.match(line)
        if match and "selft" not in line.lower():
            lines[index] = match.group(1) + " selft=0"
            count += 1
    if count == 0:
        sys.exit(f"{source}: no npn13g2 instance to mend")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"wrote {target}: selft=0 on {count} npn13g2 instances")


if __name__ == "__main__":
    main(*sys.argv[1:3])
