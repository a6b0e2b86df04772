import sys
from collections import defaultdict
from pathlib import Path

# the nets between the input and output choppers, with the inputs and the tail, against the
# aggressors; ENH and OUT are listed beside the clocks
VICTIMS = ["INP", "INN", "G1", "G2", "D1", "D2", "NO", "ND", "T", "SL"]
AGGRESSORS = ["P1", "P1B", "P2", "P2B", "Q", "QB", "ENH", "OUT"]
PAIRS = [("INP", "INN"), ("G1", "G2"), ("D1", "D2"), ("NO", "ND")]


def read(path):
    if not path.is_file():
        raise SystemExit(f"coupling.py: {path} does not exist; run signoff extract first")
    coupling = defaultdict(float)
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].startswith("Cw"):
            continue
        first, second = fields[1].upper(), fields[2].upper()
        femtofarads = float(fields[3]) * 1e15
        coupling[first, second] += femtofarads
        coupling[second, first] += femtofarads
    return coupling


def table(rows, cells):
    print(f"{'fF':8}" + "".join(f"{name:>7}" for name in AGGRESSORS))
    for name in rows:
        print(f"{name:8}" + "".join(f"{cells(name, aggressor):7.3f}" for aggressor in AGGRESSORS))


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: coupling.py EXTRACTED.spice")
    coupling = read(Path(sys.argv[1]))

    table(VICTIMS, lambda victim, aggressor: coupling[victim, aggressor])
    print()
    table(
        [f"{first}-{second}" for first, second in PAIRS],
        lambda pair, aggressor: coupling[pair.split("-")[0], aggressor] - coupling[pair.split("-")[1], aggressor],
    )


if __name__ == "__main__":
    main()
