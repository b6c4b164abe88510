"""Reading a bench run's log: the "name = number" lines that ngspice's print and echo write."""
import re

NUM = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_LINE = re.compile(r"^\s*(?:\w+\.)?(\w+)\s*=\s*" + NUM + r"\s*$")


def figures(path):
    """{name: value} of every "name = number" line in the file (a plot prefix such as 'tran1.' is
    dropped; a later line of the same name wins)."""
    vals = {}
    with open(path, errors="replace") as fh:
        for line in fh:
            m = _LINE.match(line)
            if m:
                vals[m.group(1)] = float(m.group(2))
    return vals
