"""Rows that missed in the typical runs of `make typical`, against signoff/pending."""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROW = re.compile(r"^row ([a-z0-9_]+), (\w+)")


def stretch_rows(config):
    data = tomllib.loads(config.read_text())
    rows = {spec["name"] for spec in data.get("spec", []) if spec.get("stretch")}
    if "include" in data:
        rows |= stretch_rows(ROOT / data["include"])
    return rows


def pending_keys(path):
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def main(logs, failed):
    stretch = stretch_rows(ROOT / "signoff" / "elvane.toml")
    pending = pending_keys(ROOT / "signoff" / "pending")
    status = 0
    for log in logs:
        bench = Path(log).suffixes[-2].lstrip(".")
        found = [ROW.match(line) for line in Path(log).read_text().splitlines()]
        found = [match for match in found if match]
        if bench in failed and not found:
            print(f"bench {bench} did not run, see {log}")
            status = 1
        for match in found:
            row, verdict = match.groups()
            if verdict in ("met", "measured"):
                continue
            if row in stretch:
                print(f"row {row} {verdict}, a stretch row that gates nothing")
            elif verdict == "missed" and f"elvane:spec:{row}" in pending:
                print(f"row {row} missed, listed in signoff/pending")
            else:
                print(f"row {row} {verdict}, not listed in signoff/pending")
                status = 1
    if status == 0:
        print("typical: every row met or listed in signoff/pending")
    return status


if __name__ == "__main__":
    arguments = sys.argv[1:]
    split = arguments.index("--failed") if "--failed" in arguments else len(arguments)
    sys.exit(main(arguments[:split], set(arguments[split + 1:])))
