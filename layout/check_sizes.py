# Compare the size table of layout/ota.tcl with the schematic netlist
import re
import sys

netlist = sys.argv[1] if len(sys.argv) > 1 else "build/xschem/ota.spice"
script = sys.argv[2] if len(sys.argv) > 2 else "layout/ota.tcl"

# Read the table: name {numbers}
table = dict(re.findall(r"^\s+([A-Z]\w*)\s+\{([^}]*)\}", open(script).read(), re.M))

# Read every device of the netlist, in the table's units
wanted = {}
for line in open(netlist):
    fields = line.split()
    if not fields or not fields[0].startswith("X") or "=" not in line:
        continue
    values = dict(field.split("=", 1) for field in fields if "=" in field)
    model = [field for field in fields if "=" not in field][-1]
    number = lambda key: float(values[key].rstrip("u"))
    # an instance array NAME[i] counts its instances in a fourth number
    name = fields[0][1:].split("[")[0]
    if model.startswith("sg13_") and "[" in fields[0]:
        count = wanted[name][3] + 1 if name in wanted else 1.0
        wanted[name] = [number("w"), number("l"), float(values["ng"]), count]
    elif model.startswith("sg13_"):
        wanted[name] = [number("w"), number("l"), float(values["ng"])]
    elif model == "cap_cmim":
        wanted[name] = [number("w"), number("l")]
    elif model == "rppd":
        wanted[name] = [number("w"), number("l"), float(values["b"])]

# Report every difference
differences = 0
for name, size in wanted.items():
    have = [float(value) for value in table.get(name, "").split()]
    if have != size:
        differences += 1
        print(f"check_sizes: {name} is {have or 'missing'} in {script} and {size} in {netlist}")
for name in sorted(set(table) - set(wanted)):
    differences += 1
    print(f"check_sizes: {name} is in {script} but not in {netlist}")
print(f"check_sizes: {len(wanted)} devices, {differences} differences")
sys.exit(1 if differences else 0)
