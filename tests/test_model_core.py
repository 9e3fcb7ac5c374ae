import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def instances(path, subckt):
    """Instance name against its cell, port count and parameters, in one subcircuit."""
    found, inside, lines = {}, False, []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            params = sorted(word for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0]] = (nodes[-1], len(nodes) - 1, params)
    return found


def test_model_core_holds_every_instance_of_samref():
    top = instances(ROOT / "spice" / "samref.spice", "samref")
    core = instances(ROOT / "benches" / "model_core.spice", "model_core")
    assert top, "no instances read from samref"
    assert core == top
