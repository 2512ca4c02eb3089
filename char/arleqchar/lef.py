"""Cell sizes from a LEF file (MACRO name ... SIZE w BY h ;)."""
import re


def sizes(text):
    out = {}
    cur = None
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO" and len(t) > 1:
            cur = t[1]
        elif t[0] == "SIZE" and cur is not None and len(t) >= 4 and t[2] == "BY":
            out[cur] = (float(t[1]), float(re.sub(r";$", "", t[3])))
        elif t[0] == "END" and len(t) > 1 and t[1] == cur:
            cur = None
    return out
