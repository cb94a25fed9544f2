# ----------------------------------------------------------------------------
# antenna.py    verdict of Magic's antenna check from its log
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

VIOLATION = "Antenna violation detected at plane"
FINISHED = "antennacheck finished."
RATIO = re.compile(r"Effective antenna ratio\s+(\S+)\s+>\s+limit\s+(\S+)")


def read_log(text, cells):
    """Violations of each cell, as lists of 'plane: ratio > limit' lines.
    Raises ValueError for a cell whose check did not run to its end."""
    results = {}
    for cell in cells:
        begin = f"antenna: {cell} begin"
        end = f"antenna: {cell} end"
        lines = text.splitlines()
        if begin not in lines or end not in lines:
            raise ValueError(f"{cell}: the antenna check did not run")
        body = lines[lines.index(begin) + 1:lines.index(end)]
        if FINISHED not in body:
            raise ValueError(f"{cell}: the antenna check did not finish")

        violations = []
        for i, line in enumerate(body):
            if line.startswith(VIOLATION):
                plane = line[len(VIOLATION):].strip()
                ratio = RATIO.match(body[i + 1]) if i + 1 < len(body) else None
                if ratio is None:
                    raise ValueError(f"{cell}: violation at {plane} without its ratio")
                violations.append(f"{plane}: {ratio.group(1)} > {ratio.group(2)}")
        results[cell] = violations
    return results


def main(log, cells):
    try:
        results = read_log(Path(log).read_text(errors="replace"), cells)
    except (OSError, ValueError) as error:
        print(f"antenna: {error}")
        return 1
    failed = 0
    for cell, violations in results.items():
        for violation in violations:
            print(f"antenna: {cell} violation at {violation}")
        print(f"antenna: {cell} {len(violations)} violations")
        failed += len(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
