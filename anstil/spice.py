import re


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [(instance, nodes, master)])} of the .subckt blocks in a netlist, all in lower case.

    The instances outside every .subckt stand under the name "".
    """
    found, current = {"": ([], [])}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} opens inside {current}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = words[1]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            current = None
        elif words[0][0] == "x":
            plain = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(plain) < 2:
                raise NetlistError(f"instance {words[0]} in {current or 'the top level'} names no subcircuit")
            found[current or ""][1].append((words[0], plain[:-1], plain[-1]))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found
