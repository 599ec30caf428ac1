"""Schematic netlists from templates."""

import re
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(template, **values):
    return environment().get_template(template).render(**values)


def split_subckts(text):
    """Split a rendered deck into its header and one block per subcircuit."""
    header, blocks = [], {}
    current = None
    for line in text.splitlines():
        start = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if start:
            current = start.group(1)
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if re.match(r"\.ends\b", line, re.I):
                current = None
        elif line.startswith("*") and not blocks:
            header.append(line)
    return header, {name: "\n".join(lines) for name, lines in blocks.items()}


def write_cells(params, folder):
    """Write one schematic file for each central cell and return their paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = render("dac4_cells.spice.j2", params_file=params.path.as_posix(),
                  src=params.src, cas=params.cas, sw=params.sw, drv=params.drv)
    header, blocks = split_subckts(text)
    paths = {}
    for name, block in blocks.items():
        path = folder / f"{name}.spice"
        path.write_text("\n".join(header) + "\n\n" + block + "\n")
        paths[name] = path
    return paths
