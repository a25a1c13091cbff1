# Wiring capacitance of chosen nets in an extracted netlist
import sys
from collections import defaultdict

netlist = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ota.spice"
nets = sys.argv[2:] or ["outp", "outn", "xp", "xn", "inp", "inn", "vcmfb"]
units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower().removesuffix("f") if text[-2:-1].isalpha() else text.lower()
    if text[-1] in units:
        return float(text[:-1]) * units[text[-1]]
    return float(text)


# Sum each capacitor onto both of its nets
total = defaultdict(float)
to_rail = defaultdict(float)
coupling = defaultdict(lambda: defaultdict(float))
with open(netlist) as handle:
    for line in handle:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        a, b, c = fields[1], fields[2], value(fields[3])
        for net, other in ((a, b), (b, a)):
            total[net] += c
            if other in ("vss", "vdd", "0"):
                to_rail[net] += c
            else:
                coupling[net][other] += c

# Print a table in fF
print(f"wirecap: {netlist}")
print(f"{'net':8} {'total fF':>9} {'to rails':>9}  largest coupling")
for net in nets:
    largest = sorted(coupling[net].items(), key=lambda item: -item[1])[:2]
    text = ", ".join(f"{other} {c * 1e15:.1f}" for other, c in largest)
    print(f"{net:8} {total[net] * 1e15:9.1f} {to_rail[net] * 1e15:9.1f}  {text}")
