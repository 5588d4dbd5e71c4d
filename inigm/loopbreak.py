import re


class LoopBreakError(ValueError):
    pass


class _Statement:
    """One logical SPICE line with the physical position of each token."""

    def __init__(self, line_index):
        self.tokens = []
        self.places = []
        self.first_line = line_index

    def add(self, line_index, line, start):
        for match in re.finditer(r"\S+", line[start:]):
            self.tokens.append(match.group())
            self.places.append((line_index, start + match.start(), start + match.end()))


def _code_end(line):
    # inline comments of ngspice: ';' anywhere, '$' after white space
    cut = len(line)
    semicolon = line.find(";")
    if semicolon >= 0:
        cut = semicolon
    dollar = re.search(r"\s\$", line)
    if dollar and dollar.start() < cut:
        cut = dollar.start()
    return cut


def _statements(lines):
    statements = []
    current = None
    for index, line in enumerate(lines):
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        end = _code_end(line)
        if stripped.startswith("+"):
            if current is None:
                raise LoopBreakError(f"line {index + 1}: continuation without a statement")
            plus = line.index("+")
            current.add(index, line[:end], plus + 1)
            continue
        current = _Statement(index)
        current.add(index, line[:end], 0)
        statements.append(current)
    return [statement for statement in statements if statement.tokens]


def _parameter_start(tokens, first):
    """Index of the first parameter token (name=value or params:) at or after first."""
    for index in range(first, len(tokens)):
        token = tokens[index]
        if token.lower() == "params:":
            return index
        if "=" in token:
            if token.startswith("=") and index > first:
                return index - 1
            return index
    return len(tokens)


def _mosfet_gate(statement):
    """Token index of the gate of a MOSFET instance, or None for any other element."""
    tokens = statement.tokens
    letter = tokens[0][0].lower()
    if letter == "m":
        if len(tokens) < 6:
            raise LoopBreakError(f"line {statement.first_line + 1}: MOSFET {tokens[0]} is incomplete")
        return 2
    if letter != "x":
        return None
    end = _parameter_start(tokens, 1)
    if end < 2:
        raise LoopBreakError(f"line {statement.first_line + 1}: instance {tokens[0]} has no model")
    model = tokens[end - 1].lower()
    if "nfet" not in model and "pfet" not in model:
        return None
    if end - 2 != 4:
        raise LoopBreakError(
            f"line {statement.first_line + 1}: MOSFET {tokens[0]} has {end - 2} terminals, not 4")
    return 2


def _element_nodes(statement):
    """Kind of an element (mosfet, resistor, capacitor or other) and the token indices of its nodes.

    An element of another kind gives every token before its first parameter. Its model
    name is among them, which matters only for a model named like a piece of the node.
    """
    tokens = statement.tokens
    letter = tokens[0][0].lower()
    if letter == ".":
        return "other", []
    if _mosfet_gate(statement) is not None:
        return "mosfet", [1, 2, 3, 4]
    if letter in "rc":
        if len(tokens) < 3:
            raise LoopBreakError(f"line {statement.first_line + 1}: element {tokens[0]} has fewer than two nodes")
        return ("resistor" if letter == "r" else "capacitor"), [1, 2]
    if letter == "x":
        return "other", list(range(1, _parameter_start(tokens, 1) - 1))
    return "other", list(range(1, _parameter_start(tokens, 1)))


def _component(neighbours, start, removed):
    found = {start}
    stack = [start]
    while stack:
        for other in neighbours[stack.pop()]:
            if other != removed and other not in found:
                found.add(other)
                stack.append(other)
    return found


def _break_node(neighbours, gate_pieces, anchored):
    """Break node of the resistive network and its gate side, or None.

    A node is valid when every other gate-bearing piece lies in a component that
    touches it and holds no anchored piece. The valid node with the smallest gate
    side wins, the first in netlist order on a tie.
    """
    best = None
    for candidate in neighbours:
        side = set()
        seen = set()
        for start in neighbours[candidate]:
            if start in seen:
                continue
            component = _component(neighbours, start, candidate)
            seen |= component
            if component & gate_pieces:
                side |= component
        if not side or side & anchored or gate_pieces - {candidate} - side:
            continue
        if best is None or len(side) < len(best[1]):
            best = (candidate, side)
    return best


def break_loop(netlist_text, node="in", new_node="in_gate"):
    """Open the loop of subcircuit csa between node (with its parasitic pieces) and the MOSFET gates on it.

    The pieces of node are node itself and the names node__* and node.*, joined by the
    R elements whose two nodes are both pieces. A piece is anchored when it is node
    itself or carries a terminal of anything other than a MOSFET gate, a resistor of
    that network or a C element. The drain, source and bulk of a MOSFET anchor, and so
    does every instance that is not a MOSFET (a MIM capacitor or a kit resistor), a
    diode, a source and an R element that leaves the network. C elements are taken as
    parasitics and stay on their pieces.

    Where removing one piece leaves no part of the network that holds both a gate and
    an anchored piece, the loop is opened at that piece, and at the one with the fewest
    pieces on its gate side when several qualify. The resistors from it into the gate
    side and any gate on it move to new_node, so the gate resistors and the capacitors
    on their pieces stay in the loop. Otherwise the gate terminals themselves move to
    new_node.

    new_node is appended to the port list of csa. Returns the new text and the count
    of MOSFET gates on the new_node side. Behind a break node most of these keep their
    pieces and are reached from new_node through the gate resistors.
    """
    lines = netlist_text.splitlines(keepends=True)
    statements = _statements(lines)
    piece = re.compile(rf"{re.escape(node)}(?:__\S+|\.\S+)?", re.IGNORECASE)

    # subcircuit csa
    opening = [index for index, statement in enumerate(statements)
               if statement.tokens[0].lower() == ".subckt" and len(statement.tokens) > 1
               and statement.tokens[1].lower() == "csa"]
    if not opening:
        raise LoopBreakError("netlist holds no .subckt csa")
    if len(opening) > 1:
        raise LoopBreakError("netlist holds .subckt csa more than once")
    header = statements[opening[0]]
    body = []
    closed = False
    for statement in statements[opening[0] + 1:]:
        keyword = statement.tokens[0].lower()
        if keyword == ".ends":
            if len(statement.tokens) > 1 and statement.tokens[1].lower() != "csa":
                raise LoopBreakError(f"line {statement.first_line + 1}: .ends of {statement.tokens[1]} closes csa")
            closed = True
            break
        if keyword in (".subckt", ".end"):
            raise LoopBreakError(f"line {statement.first_line + 1}: {keyword} inside subcircuit csa")
        body.append(statement)
    if not closed:
        raise LoopBreakError("subcircuit csa has no .ends")

    # ports
    port_end = _parameter_start(header.tokens, 2)
    ports = [token.lower() for token in header.tokens[2:port_end]]
    if not ports:
        raise LoopBreakError("subcircuit csa has no ports")
    if node.lower() not in ports:
        raise LoopBreakError(f"subcircuit csa has no port {node}")
    if new_node.lower() in ports or any(
            new_node.lower() == token.lower() for statement in body for token in statement.tokens):
        raise LoopBreakError(f"node {new_node} already exists in csa")

    # pieces of the node
    gates = []
    resistors = []
    anchored = {node.lower()}
    neighbours = {node.lower(): set()}
    for statement in body:
        kind, nodes = _element_nodes(statement)
        names = [statement.tokens[index].lower() for index in nodes]
        on_piece = [bool(piece.fullmatch(name)) for name in names]
        if kind == "resistor" and all(on_piece):
            resistors.append((statement, names))
            for name in names:
                neighbours.setdefault(name, set())
            if names[0] != names[1]:
                neighbours[names[0]].add(names[1])
                neighbours[names[1]].add(names[0])
            continue
        for index, name, on in zip(nodes, names, on_piece):
            if not on:
                continue
            neighbours.setdefault(name, set())
            if kind == "mosfet" and index == 2:
                gates.append((statement, name))
            elif kind != "capacitor":
                anchored.add(name)
    if not gates:
        raise LoopBreakError(f"no MOSFET gate of csa is on {node}")

    # break node, or the gates themselves
    edits = []
    found = _break_node(neighbours, {name for _, name in gates}, anchored)
    if found is None:
        edits += [(statement.places[2], new_node) for statement, _ in gates]
    else:
        breaking, side = found
        edits += [(statement.places[2], new_node) for statement, name in gates if name == breaking]
        for statement, names in resistors:
            for end, other in ((0, 1), (1, 0)):
                if names[end] == breaking and names[other] in side:
                    edits.append((statement.places[1 + end], new_node))
    line_index, _, port_stop = header.places[port_end - 1]
    edits.append(((line_index, port_stop, port_stop), f" {new_node}"))

    # edits from the right
    for (line_index, start, stop), text in sorted(edits, key=lambda edit: edit[0], reverse=True):
        line = lines[line_index]
        lines[line_index] = line[:start] + text + line[stop:]
    return "".join(lines), len(gates)
