# SPICE netlist text


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines of a netlist with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subcircuit(text, name):
    """Ports and element lines of subcircuit name, comments left out."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            body = []
            for inner in lines[index + 1:]:
                if inner.lower().startswith(".ends"):
                    return tokens[2:], body
                if inner and not inner.startswith("*"):
                    body.append(inner)
            raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"no subcircuit {name} in the netlist")
