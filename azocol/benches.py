"""The committed benches assembled for runs outside signoff, as signoff assembles them."""

import re
from pathlib import Path

from azocol import kit

BENCHES = kit.ROOT / "benches" / "col_disc"
NETLIST = kit.ROOT / "build" / "netlist" / "col_disc.spice"
# the flat netlist that signoff's pex step extracts from the layout
EXTRACTED = kit.ROOT / "build" / "signoff" / "col_disc" / "netlists" / "col_disc.spice"
# Bench folder, schematic and extracted netlist of each block, the discriminator's read when a deck is made
BLOCKS = {
    "col_disc": lambda: (BENCHES, NETLIST, EXTRACTED),
    "hitbuf": lambda: (kit.ROOT / "benches" / "hitbuf", kit.ROOT / "build" / "netlist" / "hitbuf_8t.spice",
                       kit.ROOT / "build" / "signoff" / "hitbuf" / "netlists" / "hitbuf_8t.spice"),
}
SETUP = ".include setup.sp"
# In the extracted netlist a net n of the block's cell x1 is named x1_n
INNER_PROBE = re.compile(r"\bxdut\.(\w+(?:\.\w+)+)")


class BenchError(Exception):
    pass


def flat_probes(text: str) -> str:
    return INNER_PROBE.sub(lambda match: "xdut." + match.group(1).replace(".", "_"), text)


def with_setup(body: list[str], folder: Path, extracted: bool) -> list[str]:
    """The deck's lines with its line .include setup.sp made an include of the folder's setup.sp, or for a
    flat extracted netlist replaced by setup.sp's lines, with probes of inner nets in that netlist's names."""
    if not extracted:
        return [f".include {folder / 'setup.sp'}" if line.strip() == SETUP else line for line in body]
    setup = (folder / "setup.sp").read_text().splitlines()[1:]
    return [flat_probes(text) for line in body for text in (setup if line.strip() == SETUP else [line])]


def deck(name: str, corner: kit.Corner, params: dict | None = None, seed: int | None = None,
         netlist: Path | None = None, extracted: bool = False, block: str = "col_disc") -> str:
    """The bench with the corner's models, the schematic cells and the parameters last.

    With a seed the process section's mismatch twin (tt_mm for tt) is loaded and ngspice draws the sample
    from .option seed. It is not signoff's sample of the same number, so compare the two only as statistics.
    With extracted, the deck runs on a flat extracted netlist (signoff's, unless another is given) with
    setup.sp written in, and probes of inner nets take that netlist's names, as signoff writes them.
    """
    if block not in BLOCKS:
        raise BenchError(f"no benches for block {block!r}")
    benches, schematic, flat = BLOCKS[block]()
    if netlist is None:
        netlist = flat if extracted else schematic
    path = benches / f"{name}.sp"
    for needed in (path, benches / "setup.sp", Path(netlist)):
        if not needed.is_file():
            raise BenchError(f"missing: {needed}")
    lines = path.read_text().splitlines()
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError(f"{path} has no .end line")
    body = lines[1:ends[-1]]
    if SETUP not in [line.strip() for line in body]:
        raise BenchError(f"{path} has no line {SETUP!r}")
    body = with_setup(body, benches, extracted)

    models = kit.model_lines(corner).splitlines()
    if seed is not None:
        section = f" {corner.process}"
        libraries = [number for number, line in enumerate(models)
                     if line.startswith(".lib ") and line.endswith(section)]
        if len(libraries) != 1:
            raise BenchError(f"no single .lib line for process {corner.process} in the model lines")
        models[libraries[0]] += "_mm"
        models.append(f".option seed={int(seed)}")

    values = {"vdd": corner.vdd, **(params or {})}
    return "\n".join([lines[0], *models, f".include {netlist}", *body, "",
                      "* corner parameters last, because the last .param of a name wins",
                      ".param " + " ".join(f"{key}={value:g}" for key, value in values.items()), ".end"]) + "\n"
