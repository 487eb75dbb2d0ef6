"""Operating point with the two poly materials at opposite sheet limits."""

import os
import re
import subprocess
import sys
from pathlib import Path

HIGH_PO = "sw_sky130_fd_pr__res_high_po_rs"
GENERIC = "sw_rp1"
CASES = {"high_low": ("high", "low"), "low_high": ("low", "high")}


def fail(message):
    print(f"materials: {message}", file=sys.stderr)
    sys.exit(2)


def sheet_value(param_file, name):
    """Read NAME's corner value from a kit parameter file, as 'base+corner_factor*shift'."""
    pattern = re.compile(r"^\.param\s+" + re.escape(name) + r"\s*=\s*\{\s*([-0-9.eE+]+)\s*\+\s*corner_factor\s*\*\s*([-0-9.eE+]+)\s*\}")
    for line in param_file.read_text().splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1)) + float(match.group(2))
    fail(f"no line for {name} in {param_file}")


def set_sheet(text, name, value):
    """Replace NAME's definition, random term included, by a fixed value."""
    pattern = re.compile(r"^\.param\s+" + re.escape(name) + r"\s*=.*$", re.MULTILINE)
    result, count = pattern.subn(f".param {name} = {value!r}", text)
    if count != 1:
        fail(f"found {count} definitions of {name}, expected 1")
    return result


def top_level(root, netlist):
    """The top-level subcircuit without its includes; the cells come from signoff's netlist. When that
    netlist holds the drawn top cell's extraction, it is the top level, and nothing is added."""
    if re.search(r"^\.subckt\s+varsub\s", netlist.read_text(), re.MULTILINE | re.IGNORECASE):
        return ""
    lines = (root / "ip" / "varsub.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def deck(header, netlist, top, vload):
    return f"""* Varsub operating point, poly materials apart
{header}
.include {netlist}
{top}
vsup vdd 0 {{vdd}}
xdut vdd 0 vdd iout varsub
vload iout 0 {vload}
.control
set num_threads=1
op
let iref_ua = i(vload) * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
"""


def run_case(label, header_text, param_line, param_path, folder, netlist, top, vload):
    high_po_corner, generic_corner = CASES[label]
    kit = param_path.parent
    text = param_path.read_text()
    text = set_sheet(text, HIGH_PO, sheet_value(kit / f"parameters_res_{high_po_corner}.spice", HIGH_PO))
    text = set_sheet(text, GENERIC, sheet_value(kit / f"parameters_res_{generic_corner}.spice", GENERIC))
    params = folder / f"parameters_res_{label}.spice"
    params.write_text(text)
    header = header_text.replace(param_line, f".include {params}")
    path = folder / f"materials_{label}.sp"
    path.write_text(deck(header, netlist, top, vload))
    print(f"running {path.name} (high-resistance poly {high_po_corner}, generic poly {generic_corner})")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"materials_{label}.log").write_text(result.stdout + result.stderr)
    found = re.findall(r"^iref_ua = ([-0-9.eE+]+)\s*$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or len(found) != 1 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        fail(f"ngspice failed on {path.name}, see materials_{label}.log")
    return float(found[0])


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        fail(f"environment variable {missing} is not set")
    vload = float(os.environ.get("SIGNOFF_VLOAD", "0.6"))
    header_text = header_path.read_text()
    includes = re.findall(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", header_text, re.MULTILINE)
    if len(includes) != 1:
        fail(f"expected one resistor parameter include in {header_path}, found {len(includes)}")
    param_path = Path(includes[0])
    param_line = next(line for line in header_text.splitlines() if line.strip().endswith(includes[0]))
    top = top_level(Path.cwd(), netlist)
    for label in CASES:
        iref = run_case(label, header_text, param_line, param_path, folder, netlist, top, vload)
        print(f"iref_{label}_ua = {iref:.6g}")


if __name__ == "__main__":
    main()
