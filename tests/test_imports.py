"""Import tests."""

import ast
import graphlib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "imports"

# Rooms by the module's path below its package, and the rooms each may import
BASE = {"", "__init__", "kit", "spice", "params", "files"}
COMMAND = {"cli", "__main__"}
FLOW = {"build"}
MAY_IMPORT = {
    "base": {"base"},
    "sizing": {"base", "sizing", "layout"},
    "layout": {"base", "layout"},
    "checks": {"base", "sizing", "layout", "checks"},
    "views": {"base", "checks", "views"},
    "flow": {"base", "sizing", "layout"},
    "command": {"base", "sizing", "layout", "checks", "views", "flow", "command"},
}


def room_of(name, package):
    """Name the room of a dotted module name inside the package."""
    inner = name.removeprefix(package).lstrip(".")
    if inner in BASE:
        return "base"
    if inner in COMMAND:
        return "command"
    if inner in FLOW:
        return "flow"
    first = inner.split(".")[0]
    if first in {"sizing", "layout", "checks", "views"}:
        return first
    raise ValueError(f"{name} sits in no room")


def modules(root, package):
    """Map every module of the package below root to its file."""
    found = {}
    for path in sorted((Path(root) / package).rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    if package not in found:
        raise ValueError(f"{Path(root) / package} holds no package {package}")
    return found


def defined(path):
    """Return the names that a module binds at its top level."""
    names = set()
    for node in ast.parse(path.read_text(), filename=str(path)).body:
        if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            names.update(target.id for target in targets if isinstance(target, ast.Name))
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
    return names


def resolve(target, names, known, where):
    """Return the modules that one import statement loads, failing on a module or name that does not exist."""
    if target not in known:
        raise ValueError(f"{where}: imports {target}, which is no module of the package")
    loaded = [target]
    for name in names:
        if f"{target}.{name}" in known:
            loaded.append(f"{target}.{name}")
        elif name not in defined(known[target]):
            raise ValueError(f"{where}: imports {name} from {target}, which is no module of the package "
                             f"and no name of {target}")
    return loaded


def imports(root, package):
    """Return each module's imports within the package, every import in the file counted."""
    known = modules(root, package)
    graph = {}
    for name, path in known.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise ValueError(f"{path}: cannot be parsed: {error.msg} at line {error.lineno}") from None
        is_package = path.name == "__init__.py"
        here = name if is_package else name.rpartition(".")[0]
        uses = set()

        # Count the parent packages, which Python runs first
        parts = name.split(".")
        uses.update(".".join(parts[:end]) for end in range(1, len(parts)))
        for node in ast.walk(tree):
            where = f"{path}:{getattr(node, 'lineno', 0)}"
            if isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name == package or alias.name.startswith(package + "."):
                        uses.update(resolve(alias.name, [], known, where))
            elif isinstance(node, ast.ImportFrom):
                if node.level:
                    base = here.split(".")
                    base = base[:len(base) - node.level + 1]
                    target = ".".join(base + ([node.module] if node.module else []))
                else:
                    target = node.module or ""
                if target == package or target.startswith(package + "."):
                    uses.update(resolve(target, [alias.name for alias in node.names], known, where))
        uses.discard(name)
        graph[name] = uses
    return graph


def faults(root, package):
    """Return every circle and every import that runs against the rooms, as lines."""
    graph = imports(root, package)
    found = []
    try:
        tuple(graphlib.TopologicalSorter(graph).static_order())
    except graphlib.CycleError as error:
        found.append("circle: " + " -> ".join(error.args[1]))
    for name in sorted(graph):
        room = room_of(name, package)
        for used in sorted(graph[name]):
            if room_of(used, package) not in MAY_IMPORT[room]:
                found.append(f"{name} ({room}) imports {used} ({room_of(used, package)})")
    return found


def test_the_package_has_no_circle_and_keeps_its_rooms():
    print("\ncheck: allcal's imports, read from every file")
    graph = imports(ROOT, "allcal")
    for name in sorted(graph):
        print(f"      {name:<26} {room_of(name, 'allcal'):<8} {len(graph[name])} imports")
    assert len(graph) > 30
    assert faults(ROOT, "allcal") == []


def test_two_modules_that_import_each_other_are_rejected():
    print("\ncheck: the planted circle of two modules")
    found = faults(CASES / "circle", "plant")
    print(f"      {found}")
    assert any(line.startswith("circle: ") and "plant.layout.first" in line and "plant.layout.second" in line for line in found)


def test_a_circle_through_a_function_level_import_is_rejected():
    print("\ncheck: a circle closed by an import inside a function")
    found = faults(CASES / "late_circle", "plant")
    print(f"      {found}")
    assert any(line.startswith("circle: ") for line in found)


def test_layout_importing_a_check_is_rejected():
    print("\ncheck: a layout module that imports a check")
    found = faults(CASES / "layout_uses_check", "plant")
    print(f"      {found}")
    assert found == ["plant.layout.array (layout) imports plant.checks.sigma (checks)"]


def test_layout_importing_the_flow_is_rejected():
    print("\ncheck: a layout module that imports the build flow")
    found = faults(CASES / "layout_uses_flow", "plant")
    print(f"      {found}")
    assert "plant.layout.top (layout) imports plant.build (flow)" in found


def test_the_kit_importing_a_room_is_rejected():
    print("\ncheck: the kit importing a view")
    found = faults(CASES / "kit_uses_view", "plant")
    print(f"      {found}")
    assert found == ["plant.kit (base) imports plant.views (views)", "plant.kit (base) imports plant.views.symbol (views)"]


def test_rooms_that_keep_the_rules_pass():
    print("\ncheck: a small package that keeps every rule")
    found = faults(CASES / "clean", "plant")
    print(f"      {found}")
    assert found == []


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot be parsed"),
    ("missing_module", "no module of the package"),
    ("no_room", "sits in no room"),
])
def test_a_package_that_cannot_be_read_fails(case, words):
    print(f"\ncheck: the {case} case fails")
    with pytest.raises(ValueError, match=words) as error:
        faults(CASES / case, "plant")
    print(f"      {error.value}")


def test_a_missing_package_fails(tmp_path):
    print("\ncheck: a folder without the package fails")
    with pytest.raises(ValueError, match="holds no package"):
        faults(tmp_path, "plant")
