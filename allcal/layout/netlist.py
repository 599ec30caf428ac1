"""Schematic netlists from device records."""

import re
from pathlib import Path

import jinja2

from allcal import AllcalError

TEMPLATES = Path(__file__).parent.parent / "templates"

# Models that a written netlist may use without defining them
KIT_MODEL = re.compile(r"sky130_fd_pr__\w+$")


def um(value):
    """Print a size in um with no trailing zeros."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def environment():
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.filters["um"] = um
    return env


def render(template, **values):
    return environment().get_template(template).render(**values)


def subcircuits(cells):
    """Return every subcircuit under the given cells, each after the ones that it uses."""
    ordered = {}

    def visit(drawn):
        for child in drawn.children.values():
            visit(child)
        ordered.setdefault(drawn.name, drawn)

    for cell in cells:
        visit(cell)
    return list(ordered.values())


def render_cells(cells, source, command="allcal build cells"):
    """Render one deck that holds every subcircuit of the cells, from their device records."""
    return render("dac4_cells.spice.j2", source=Path(source).as_posix(), cells=subcircuits(cells), command=command)


def split_subckts(text):
    """Split a deck into its comment header and one block per subcircuit.

    Only comments, blank lines and whole subcircuits may stand at the top level; any other
    line there (a .param, an .include, a stray device) is refused, because a file written
    from one block would silently lose it.
    """
    header, blocks = [], {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        start = re.match(r"\.subckt\s+(\S+)", stripped, re.I)
        end = re.match(r"\.ends\b", stripped, re.I)
        if current is None:
            if start:
                current = start.group(1)
                if current in blocks:
                    raise AllcalError(f"line {number}: subcircuit {current} is defined twice")
                blocks[current] = [line]
            elif not stripped:
                continue
            elif stripped.startswith("*") and not blocks:
                header.append(line)
            elif stripped.startswith("*"):
                continue
            else:
                raise AllcalError(f"line {number}: '{stripped}' stands outside any subcircuit")
        else:
            if start:
                raise AllcalError(f"line {number}: subcircuit {start.group(1)} starts inside {current}")
            blocks[current].append(line)
            if end:
                current = None
    if current is not None:
        raise AllcalError(f"subcircuit {current} has no .ends")
    return header, {name: "\n".join(lines) for name, lines in blocks.items()}


def uses(block, blocks):
    """Return the subcircuits that a block places, refusing a name that is neither defined nor the kit's."""
    found = []
    for line in block.splitlines()[1:-1]:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0].startswith("*"):
            continue
        if not words[0].upper().startswith("X"):
            raise AllcalError(f"'{line.strip()}' is not a subcircuit or kit device line")
        target = words[-1]
        if target in blocks:
            found.append(target)
        elif not KIT_MODEL.match(target):
            raise AllcalError(f"'{line.strip()}' places {target}, which is neither in the deck nor a kit device")
    return found


def cell_files(text):
    """Return the text of one file per subcircuit, each holding every subcircuit that it uses."""
    header, blocks = split_subckts(text)
    files = {}
    for name in blocks:
        needed, queue = [], [name]
        while queue:
            current = queue.pop()
            if current in needed:
                continue
            needed.append(current)
            queue += uses(blocks[current], blocks)
        ordered = [block for block in blocks if block in needed]
        files[name] = "\n".join(header) + "\n\n" + "\n\n".join(blocks[block] for block in ordered) + "\n"
    return files
