#!/usr/bin/env python3
"""Merges the fingers of each transistor in an extracted leaf netlist.

    merge_fingers.py EXTRACTED.spice OUT.spice

Magic extracts every finger of a multi-finger PCell as its own device. Fingers with the same
model, length, gate, bulk and pair of source/drain nets become one device with their widths,
junction areas and perimeters added and ng counting them; a dummy, with every terminal on one
net, is dropped. Capacitors and every other line pass through unchanged.
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def device(words, where):
    if len(words) < 6:
        raise NetlistError(f"{where}: a transistor needs four nets and a model")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{where}: cannot read the parameter {word!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: transistor {name} has no {key}")
    if "m" in params and value(params["m"], where) != 1:
        raise NetlistError(f"{where}: transistor {name} has m={params['m']}, which is not merged")
    numbers = {key: value(params.get(key, "0"), where) for key in SUMMED}
    numbers["l"] = value(params["l"], where)
    numbers["ng"] = value(params.get("ng", "1"), where)
    rest = {key: text for key, text in params.items() if key not in SUMMED + ("l", "ng", "m")}
    return {"name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "n": numbers, "rest": rest}


def merge(text, source="netlist"):
    out = []
    ends = None
    groups = {}
    order = []
    seen_subckt = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        if words and words[0].lower() == ".subckt":
            seen_subckt = True
        if words and words[0].lower() == ".ends":
            ends = len(out)
        if not words or words[0][0] not in "xX" or len(words) < 6 or words[5].lower() not in MOS_MODELS:
            out.append(line)
            continue
        mos = device(words, where)
        if mos["d"] == mos["g"] == mos["s"] == mos["b"]:
            continue
        pair = tuple(sorted((mos["d"], mos["s"])))
        key = (mos["model"].lower(), round(mos["n"]["l"] * 1e12), mos["g"], mos["b"], pair)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(mos)
    if not seen_subckt:
        raise NetlistError(f"{source}: no .subckt line")
    if ends is None:
        raise NetlistError(f"{source}: no .ends line")

    merged = []
    for index, key in enumerate(order):
        members = groups[key]
        first = members[0]
        drain, source_net = first["d"], first["s"]
        total = {name: 0.0 for name in SUMMED + ("ng",)}
        for mos in members:
            flipped = mos["d"] != drain
            for name in SUMMED + ("ng",):
                pick = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if flipped else name
                total[name] += mos["n"][pick]
        fields = [f"XM{index}", drain, first["g"], source_net, first["b"], first["model"],
                  f"w={total['w']:.6g}", f"l={first['n']['l']:.6g}", f"ng={int(round(total['ng']))}",
                  f"ad={total['ad']:.6g}", f"as={total['as']:.6g}", f"pd={total['pd']:.6g}", f"ps={total['ps']:.6g}"]
        fields += [f"{name}={text}" for name, text in first["rest"].items()]
        merged.append(" ".join(fields))
    return "\n".join(out[:ends] + merged + out[ends:]) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        result = merge(text, argv[1])
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
