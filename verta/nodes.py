# elements of the project's own netlists and how many nodes each leads with
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "e": 4, "g": 4, "m": 4, "q": 3}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def cards(text):
    """Lines of a netlist with continuations joined, comments dropped, lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"a continuation line opens the netlist: {line!r}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(*texts):
    """Each subcircuit's ports and element cards, by name."""
    found, current, elements = {}, None, None
    for text in texts:
        for card in cards(text):
            tokens = card.split()
            if tokens[0] == ".subckt":
                if len(tokens) < 2:
                    raise NetlistError("a .subckt card has no name")
                if current is not None:
                    raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
                current, elements = tokens[1], []
                # ngspice keeps the first of two definitions, and so does this reader
                found.setdefault(current, ([token for token in tokens[2:] if "=" not in token], elements))
            elif tokens[0] == ".ends":
                if current is None:
                    raise NetlistError("an .ends card closes no subcircuit")
                current = None
            elif current is not None and not tokens[0].startswith("."):
                elements.append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def element_nodes(tokens):
    """The nodes of one element card and, for an instance, the subcircuit it names."""
    kind = tokens[0][0]
    if kind == "x":
        names = [token for token in tokens[1:] if "=" not in token]
        if len(names) < 2:
            raise NetlistError(f"instance {tokens[0]} has no nodes")
        return names[:-1], names[-1]
    if kind not in NODE_COUNTS or len(tokens) <= NODE_COUNTS[kind]:
        raise NetlistError(f"element {tokens[0]} is not one that the netlist reader knows")
    return tokens[1:NODE_COUNTS[kind] + 1], None


def internal_nodes(found, name, path):
    """Full ngspice names of the nodes inside one instance of a subcircuit, its children's included."""
    if name not in found:
        raise NetlistError(f"subcircuit {name} is not defined")
    ports, elements = found[name]
    names = []
    for tokens in elements:
        nodes, child = element_nodes(tokens)
        for node in nodes:
            full = f"{path}.{node}"
            if node not in ports and node not in GROUND and full not in names:
                names.append(full)
        if child in found:
            names += [node for node in internal_nodes(found, child, f"{path}.{tokens[0]}") if node not in names]
    return names


def instances(found, name, path, child):
    """Paths of every instance of one subcircuit below an instance of another."""
    if name not in found:
        raise NetlistError(f"subcircuit {name} is not defined")
    paths = []
    for tokens in found[name][1]:
        if tokens[0].startswith("x"):
            _, kind = element_nodes(tokens)
            if kind == child:
                paths.append(f"{path}.{tokens[0]}")
            elif kind in found:
                paths += instances(found, kind, f"{path}.{tokens[0]}", child)
    return paths
