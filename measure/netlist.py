# ==============================================================================
# netlist.py           flat device list of a simulated deck
# ==============================================================================
"""Reads the deck that ngspice ran, with the files it includes, and flattens
its hierarchy to leaf devices whose terminals carry ngspice's node names.

An X line whose subcircuit the project's text does not define is a device of
the kit, whose models are read from under the kit's root and skipped here.
MOS, resistor, capacitor and diode lines are devices too. Sources of every
kind are not devices, and any other element is refused.
"""
import os
import re
from dataclasses import dataclass, field

from measure.record import MeasureError

GROUND        = "0"
GROUND_NAMES  = {"0", "gnd"}
DEVICE_NODES  = {"m": 4, "r": 2, "c": 2, "d": 2}
SOURCES       = set("vibefgh")
IGNORED_CARDS = {
    ".param", ".option", ".options", ".temp", ".tran", ".ac", ".dc", ".op", ".noise", ".title",
    ".save", ".ic", ".nodeset", ".meas", ".measure", ".print", ".plot", ".probe", ".func",
    ".csparam", ".model", ".width",
}


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    where: str = ""


@dataclass
class Device:
    name: str
    terminals: list


# ------------------------------------------------------------------------------
# Lines and tokens
# ------------------------------------------------------------------------------
def strip_comment(text):
    if text.lstrip().startswith("*"):
        return ""
    return re.split(r"\s(?:\$|;|//)", " " + text, maxsplit=1)[0].strip()


def tokens(text, where):
    text = re.sub(r"\s*=\s*", "=", text)
    result = []
    current = ""
    depth = 0
    quote = None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
            continue
        if character in "'\"":
            quote = character
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"{where}: unbalanced braces")
        elif character.isspace() and depth == 0:
            if current:
                result.append(current)
            current = ""
            continue
        current += character
    if depth or quote:
        raise MeasureError(f"{where}: unbalanced braces or quotes")
    if current:
        result.append(current)
    return result


def under(path, root):
    root = os.path.realpath(root)
    return os.path.realpath(path).startswith(root.rstrip(os.sep) + os.sep)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set, so the kit's includes cannot be told from the project's")
    return root


def logical_lines(path, title=True, reading=None):
    """Lines of a file and its includes in order, joined across continuations."""
    reading = reading or []
    real = os.path.realpath(path)
    if real in reading:
        raise MeasureError(f"{path}: included within itself")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="latin-1") as handle:
        raw_lines = handle.read().splitlines()

    # continuation lines
    joined = []
    for number, text in enumerate(raw_lines, start=1):
        if title and number == 1:
            continue
        text = strip_comment(text)
        if not text:
            continue
        if text.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + text[1:].strip()
            continue
        joined.append([f"{path}:{number}", text])

    # includes in place
    control = False
    for where, text in joined:
        card = text.split()[0].lower()
        if control:
            control = card != ".endc"
            continue
        if card == ".control":
            control = True
            continue
        if card == ".end":
            return
        if card in (".include", ".inc", ".lib"):
            words = text.split()
            if len(words) < 2:
                raise MeasureError(f"{where}: {card} without a file")
            target = words[1].strip("'\"")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if under(target, kit_root()):
                continue
            if card == ".lib":
                raise MeasureError(f"{where}: library sections of the project are not read")
            yield from logical_lines(target, title=False, reading=reading + [real])
            continue
        yield where, text
    if control:
        raise MeasureError(f"{path}: .control without .endc")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def positional(words, where):
    """Words before the first name=value pair, which must all come last."""
    count = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    if any("=" not in word and word.lower() != "params:" for word in words[count:]):
        raise MeasureError(f"{where}: a node or model after the parameters")
    for word in words[:count]:
        if any(mark in word for mark in "{}()'\""):
            raise MeasureError(f"{where}: unparsed word {word}")
    return [word.lower() for word in words[:count]]


def same(first, second):
    def content(definition):
        return [(element.name, element.nodes, element.model) for element in definition.elements]

    return first.ports == second.ports and content(first) == content(second)


def read_deck(path):
    """Subcircuits, top-level elements and global nodes of a deck."""
    subcircuits = {}
    top = []
    global_nodes = set()
    current = None
    for where, text in logical_lines(path):
        words = tokens(text, where)
        head = words[0].lower()

        # cards
        if head.startswith("."):
            if head == ".subckt":
                if current is not None:
                    raise MeasureError(f"{where}: .subckt inside {current.name}")
                names = positional(words[1:], where)
                if not names:
                    raise MeasureError(f"{where}: .subckt without a name")
                current = Subcircuit(names[0], names[1:], where=where)
            elif head == ".ends":
                if current is None:
                    raise MeasureError(f"{where}: .ends outside a subcircuit")
                known = subcircuits.get(current.name)
                if known is not None and not same(known, current):
                    raise MeasureError(f"{where}: {current.name} defined again and differently ({known.where})")
                subcircuits[current.name] = current
                current = None
            elif head == ".global":
                global_nodes.update(word.lower() for word in words[1:])
            elif head not in IGNORED_CARDS:
                raise MeasureError(f"{where}: unparsed card {words[0]}")
            continue

        # elements
        kind = head[0]
        if kind in SOURCES:
            continue
        names = positional(words[1:], where)
        if kind == "x":
            if len(names) < 2:
                raise MeasureError(f"{where}: instance without nodes and a subcircuit")
            element = Element(head, names[:-1], names[-1], where)
        elif kind in DEVICE_NODES:
            count = DEVICE_NODES[kind]
            if len(names) < count:
                raise MeasureError(f"{where}: {head} has fewer than {count} nodes")
            element = Element(head, names[:count], kind, where)
        else:
            raise MeasureError(f"{where}: element {words[0]} is of a kind that is not read")
        (current.elements if current is not None else top).append(element)

    if current is not None:
        raise MeasureError(f"{current.where}: {current.name} has no .ends")
    return subcircuits, top, global_nodes


def flatten(subcircuits, top, global_nodes):
    """Leaf devices with the node names that ngspice gives their terminals."""
    devices = []

    def walk(elements, prefix, ports, path):
        for element in elements:
            nodes = []
            for node in element.nodes:
                if node in GROUND_NAMES:
                    nodes.append(GROUND)
                elif node in global_nodes:
                    nodes.append(node)
                elif node in ports:
                    nodes.append(ports[node])
                else:
                    nodes.append(prefix + node)
            definition = subcircuits.get(element.model) if element.name.startswith("x") else None
            if definition is None:
                if len(nodes) < 2:
                    raise MeasureError(f"{element.where}: device {element.name} with fewer than two terminals")
                devices.append(Device(prefix + element.name, nodes))
                continue
            if element.model in path:
                raise MeasureError(f"{element.where}: {element.model} instantiates itself")
            if len(nodes) != len(definition.ports):
                raise MeasureError(
                    f"{element.where}: {len(nodes)} nodes for the {len(definition.ports)} ports of {element.model}"
                )
            walk(definition.elements, f"{prefix}{element.name}.", dict(zip(definition.ports, nodes)),
                 path + [element.model])

    walk(top, "", {}, [])
    if not devices:
        raise MeasureError("no device in the deck")
    return devices


def deck_devices(path):
    return flatten(*read_deck(path))
