"""Delays of the kit cells that the rtl instantiates, for the behavioural model."""
import re

PLAIN = re.compile(r"\(INSTANCE ([A-Za-z][A-Za-z0-9_]*)\)")


def groups(text):
    """The parenthesised groups one level inside the outermost one."""
    depth, start, found = 0, None, []
    for index, char in enumerate(text):
        if char == "(":
            depth += 1
            if depth == 2:
                start = index
        elif char == ")":
            if depth == 2:
                found.append(text[start:index + 1])
            depth -= 1
            if depth < 0:
                raise ValueError("unbalanced parentheses in SDF")
    if depth or not found:
        raise ValueError("unbalanced or empty SDF")
    return found


def named_cells(text):
    """SDF of the named instances alone, delays only.

    Instances that synthesis named (_12_) exist only in the gate netlist, and those inside a
    generate block cannot be reached by Icarus's annotator, so both are left out, as are the
    operating conditions, which Icarus cannot read in min::max form. Timing checks
    are dropped because Icarus does not run them, and min::max pairs become the max.
    """
    if not text.lstrip().startswith("(DELAYFILE"):
        raise ValueError("not an SDF file")
    header, cells = [], []
    for group in groups(text):
        if group.startswith("(CELL"):
            if PLAIN.search(group):
                inner = groups("(" + group + ")")[0]
                parts = [part for part in groups(inner) if not part.startswith("(TIMINGCHECK")]
                cells.append("(CELL " + " ".join(parts) + ")")
        elif not group.startswith(("(VOLTAGE", "(PROCESS", "(TEMPERATURE")):
            header.append(group)
    if not cells:
        raise ValueError("no named instance in SDF")
    body = "(DELAYFILE\n" + "\n".join(header + cells) + "\n)\n"
    return re.sub(r"\((-?[\d.]+):(-?[\d.]*):(-?[\d.]+)\)", r"(\3)", body)
