# The project's own extraction of a drawn block, capacitance only
#
# Run it in KLayout: klayout -zz -rd cell=NAME -r layout/extract.py, with NAME one of CELLS. It
# runs Magic as signoff does (flattened, subcell labels dropped, no resistance) and writes
# build/layout/NAME.spice for the closed loop's benches to simulate.
#
# Two things differ from signoff's own netlist, and neither changes a device or a capacitor:
# - Fingers that Magic writes as separate transistors on the same four nets, with the same
#   sizes, junction areas and perimeters, are written once with m set to their count. The kit's
#   transistor subcircuits multiply every current and charge by m, so the netlist is the same
#   circuit, and an oscillator run of the drawn core, varactor and bank costs about a quarter of
#   its CPU (design notes, Merged fingers of the drawn blocks).
# - The varactor gets the isolbox that Magic cannot write: each nBuLay tub that the kit's deck
#   would take for one (under the Recog/diode marker with an "isolbox" text), with Magic's net of
#   the p-well in its hole, the net of its n-well ring, and the substrate. signoff hands a cell
#   with an isolbox to the kit's KLayout deck for LVS and asks for the project's own netlist.

import os
import re
import subprocess
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fingers  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
# each block's ports in its schematic's order, and whether it holds isolboxes
CELLS = {
    "vco": (["outp", "outn", "classb_enable", "classc_enable", "ibias", "vdd", "vss"], False),
    "varactor": (["outp", "outn", "vctrl", "vvar", "vss"], True),
    "bank": (["outp", "outn", "bank4", "bank3", "bank2", "bank1", "bank0", "vdd", "vss"], False),
}
# the varactor's transistors ask for the RF model, as signoff sets on the schematic's RF gates
RF_CELLS = {"varactor"}
# layers whose texts name nets (signoff's list for IHP), and the isolbox's layers
LABELLED = {1, 5, 31, 40, 46, 8, 10, 30, 50, 67, 126, 134}
ACTIV, PSD, NWELL, NBULAY, MARKER, TEXT = (1, 0), (14, 0), (31, 0), (32, 0), (99, 31), (63, 0)


def fail(message):
    raise SystemExit(f"extract: {message}")


def flat_layout(cell, gds):
    """The top cell flattened, without the labels of the cells under it."""
    layout = pya.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        fail(f"no cell {cell} in {gds}")
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            if layout.get_info(layer).layer in LABELLED:
                layout.cell(index).shapes(layer).clear(pya.Shapes.STexts)
    top.flatten(True)
    return layout, top


def region(layout, top, pair):
    return pya.Region(top.begin_shapes_rec(layout.layer(*pair)))


def inner_point(shapes):
    """A point 50 nm or more inside a region, in um: the centre of its first trapezoid."""
    for piece in shapes.sized(-50).decompose_trapezoids_to_region().each():
        centre = piece.bbox().center()
        return centre.x / 1000, centre.y / 1000
    fail("an isolbox layer holds no shape wide enough to probe")


def tubs(layout, top):
    """For each isolbox: its size in um (along x, along y) and a probe point each in the p-well of
    its hole and in its n-well ring."""
    texts = pya.Texts(top.begin_shapes_rec(layout.layer(*TEXT))).with_text("isolbox", False).polygons(5)
    marker, nwell = region(layout, top, MARKER), region(layout, top, NWELL)
    found = []
    for polygon in region(layout, top, NBULAY).merged().each():
        tub = pya.Region(polygon)
        if not (tub.interacting(marker).count() and marker.interacting(tub).interacting(texts).count()):
            continue
        ring = nwell.interacting(tub)
        hole = tub - ring
        # Magic draws its p-well under the diffusions, so the well is probed under a p-tap, or
        # under any diffusion where the hole has no p-tap.
        diffusion = region(layout, top, ACTIV) & hole
        taps = diffusion & region(layout, top, PSD)
        if diffusion.is_empty():
            fail("an isolbox's hole holds no diffusion to probe its well by")
        outer = ring.bbox()
        found.append(((outer.width() / 1000, outer.height() / 1000), inner_point(taps if not taps.is_empty() else diffusion),
                      inner_point(ring)))
    return found


def magic(folder, probes):
    """Extract with Magic and probe each point; returns the netlist's text, the .ext text and the probes' nets."""
    lines = ["crashbackups stop", "drc off", "gds read flat.gds", "load flat", "select top cell", "expand",
             "extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
             "ext2spice cthresh 0", "extract no resistance", "extract do aliases", "extract all", "ext2spice -o flat.spice"]
    for number, (kind, (x, y)) in enumerate(probes):
        lines += [f"box {x - 0.05}um {y - 0.05}um {x + 0.05}um {y + 0.05}um", "select clear", f"select area {kind}",
                  f'puts "PROBE {number} [getnode]"']
    (folder / "extract.tcl").write_text("\n".join(lines + ["quit -noprompt", ""]))
    log = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(log.stdout + log.stderr)
    spice, ext = folder / "flat.spice", folder / "flat.ext"
    if not (spice.is_file() and ext.is_file()):
        fail(f"Magic wrote no netlist; see {folder / 'extract.log'}")
    nets = dict(re.findall(r"^PROBE (\d+) (\S+)\s*$", log.stdout, re.M))
    missing = [str(number) for number in range(len(probes)) if str(number) not in nets]
    if missing:
        fail(f"Magic found no net at probes {', '.join(missing)}; see {folder / 'extract.log'}")
    return spice.read_text(), ext.read_text(), [nets[str(number)] for number in range(len(probes))]


def node(name):
    return re.sub(r"[^\w!\[\]]+", "_", name).strip("_")


def netlist(cell, spice, ext, wells, nets):
    """The netlist to simulate: Magic's devices, parallel fingers merged, its capacitors, each
    isolbox, the ports in the schematic's order."""
    ports, _ = CELLS[cell]
    substrate = re.search(r'^substrate "([^"]+)"', ext, re.M)
    if not substrate:
        fail("Magic gave no substrate node")
    body = [line for line in re.sub(r"\n\+", " ", spice).splitlines() if line[:1] in ("X", "C")]
    devices, capacitors = [], []
    for line in body:
        words = line.split()
        if line.startswith("X"):
            count = next(n for n, word in enumerate(words) if "=" in word) - 1 if "=" in line else len(words) - 1
            nodes, model, values = words[1:count], words[count], words[count + 1:]
            # signoff sets pre_layout=0 on every extracted transistor, and the RF model on the
            # varactor's gates as on the schematic's
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                values += ["pre_layout=0"] + (["rfmode=1"] if cell in RF_CELLS and model == "sg13_lv_nmos" else [])
            devices.append(" ".join([words[0], *map(node, nodes), model, *values]))
        else:
            capacitors.append((*sorted((node(words[1]), node(words[2]))), words[3]))
    try:
        lines = fingers.merge(devices)
    except ValueError as error:
        fail(str(error))
    # Magic's order of capacitors varies from run to run
    lines += [f"C{number} {a} {b} {farads}" for number, (a, b, farads) in enumerate(sorted(capacitors))]
    for number, ((width, length), _, _) in enumerate(wells):
        # The isolbox model is symmetric in w and l; they are the ring's extents along x and y.
        well, ring = nets[2 * number], nets[2 * number + 1]
        lines.append(f"Xwell{number} {node(well)} {node(ring)} {node(substrate[1])} isolbox w={width:g}u l={length:g}u")
    missing = [port for port in ports if not any(port in line.split() for line in lines)]
    if missing:
        fail(f"no device or capacitor reaches the ports {', '.join(missing)}")
    # ngspice needs a DC path from metal that holds no device
    held = {word for line in lines if line.startswith("X") for word in line.split()[1:-1] if "=" not in word}
    loose = sorted({word for line in lines if line.startswith("C") for word in line.split()[1:3]} - held - set(ports))
    lines += [f"Rfloat{number} {name} 0 1e15" for number, name in enumerate(loose)]
    what = "parallel fingers merged" + (", the isolbox added" if wells else "")
    return "\n".join([f"* {cell}, extracted by Magic, {what} (written by layout/extract.py)",
                       f"* {len(devices)} fingers as {sum(1 for line in lines if line.startswith('XM'))} devices, "
                       f"{len(capacitors)} capacitors",
                       f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""])


def main():
    cell = globals().get("cell")
    if cell not in CELLS:
        fail(f"give a cell with -rd cell=NAME, one of {', '.join(CELLS)}")
    gds, output, work = ROOT / f"build/layout/{cell}.gds", ROOT / f"build/layout/{cell}.spice", ROOT / f"build/layout/{cell}_extract"
    if not gds.is_file():
        fail(f"missing {gds}")
    work.mkdir(parents=True, exist_ok=True)
    layout, top = flat_layout(cell, gds)
    wells = tubs(layout, top) if CELLS[cell][1] else []
    if CELLS[cell][1] and not wells:
        fail("no isolbox in the layout")
    top.name = "flat"
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(work / "flat.gds"), options)
    probes = [probe for _, well, ring in wells for probe in (("pwell", well), ("nwell", ring))]
    spice, ext, nets = magic(work, probes)
    output.write_text(netlist(cell, spice, ext, wells, nets))
    print(f"extract: wrote {output} with {len(wells)} isolbox")


main()
