# ---------------------------------------------------------------------------
# merge_fingers.py    parallel transistor fingers of an extraction merged
# ---------------------------------------------------------------------------
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNIT = {"w": "u", "l": "u", "ad": "p", "as": "p", "pd": "u", "ps": "u"}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def written(key, value):
    unit = UNIT.get(key)
    if unit is None:
        return f"{value:g}"
    return f"{value / SCALE[unit]:.6g}{unit}"


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def merge(lines):
    """Lines with the fingers of each transistor in one instance with its ng."""
    merged = {}
    order = []
    out = []
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            drain, gate, source, bulk, model = words[1:6]
            params = dict(w.split("=", 1) for w in words[6:])
            if "ng" in params and params["ng"] != "1":
                raise ValueError(f"already merged: {line}")
            key = (model, tuple(sorted((drain, source))), gate, bulk, params["l"])
            if key not in merged:
                merged[key] = {"name": words[0], "nets": (drain, gate, source, bulk),
                               "params": params, "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0}
                order.append(key)
                out.append(key)
            device = merged[key]
            # a finger drawn the other way round brings its source side as drain
            swap = drain != device["nets"][0]
            for name in SUMMED:
                side = SWAPPED.get(name, name) if swap else name
                device["sums"][side] += number(params[name])
            device["ng"] += 1
        else:
            out.append(line)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        device = merged[item]
        params = dict(device["params"])
        for name in SUMMED:
            params[name] = written(name, device["sums"][name])
        params["ng"] = str(device["ng"])
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        text.append(f"{device['name']} {' '.join(device['nets'])} {item[0]} {fields}")
    return text, len(order)


def main(source, target):
    with open(source) as handle:
        lines = joined_lines(handle.read())
    fingers = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    text, devices = merge(lines)
    capacitors = sum(1 for line in text if line[:1] in "Cc")
    text.insert(1, f"* {fingers} transistor fingers merged into {devices} devices by layout/merge_fingers.py")
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"{source}: {fingers} fingers, {devices} transistors, {capacitors} capacitors -> {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
