# ============================================================================
# test_netlists.py  pad capacitance of the lane and frontend decks
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

PARAMS = {"cap_scale": 1.0, "res_scale": 1.0, "wire_cap": 0.15e-15, "vdd": 0.7}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
PAD_LIMIT = 280e-15


# ----------------------------------------------------------------------------
# Small SPICE reader
# ----------------------------------------------------------------------------

def value(text):
    text = text.strip().strip("{}'").lower()
    for name, number in PARAMS.items():
        text = re.sub(rf"\b{name}\b", repr(number), text)
    text = re.sub(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumk])\b",
                  lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})", text)
    return float(eval(text, {"__builtins__": {}}))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read(paths_and_texts):
    subckts, top, current = {}, [], None
    for text in paths_and_texts:
        for line in logical_lines(text):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = words[1].lower()
                subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif key == ".ends":
                current = None
            elif key.startswith("."):
                continue
            else:
                (subckts[current][1] if current else top).append(words)
    return subckts, top


def capacitors(subckts, elements, mapping, prefix):
    found = []
    for words in elements:
        kind = words[0][0].lower()
        nodes = words[1:]
        if kind == "c":
            a, b = (mapping.get(n.lower(), prefix + n.lower()) for n in nodes[:2])
            found.append((a, b, value(" ".join(nodes[2:]).split(" m=")[0])))
        elif kind == "x":
            name = next(w.lower() for w in reversed(nodes) if "=" not in w)
            if name not in subckts:
                continue
            ports, body = subckts[name]
            actual = [n.lower() for n in nodes if "=" not in n][:len(ports)]
            inner = {port: mapping.get(net, prefix + net) for port, net in zip(ports, actual)}
            found += capacitors(subckts, body, inner, prefix + words[0].lower() + ".")
    return found


def pad_capacitance(texts, node):
    """Capacitance from node to ground; series elements such as DC blocks are left out."""
    subckts, top = read(texts)
    return sum(c for a, b, c in capacitors(subckts, top, {}, "") if {a, b} == {node, "0"})


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def project_texts():
    cells = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not cells:
        pytest.fail("no cell netlists: run make cells first")
    texts = [path.read_text() for path in cells]
    texts += [(ROOT / block).read_text() for block in lane.BLOCKS]
    return texts


def lane_deck():
    deck = lane.Deck.__new__(lane.Deck)
    deck.vdd = 0.7
    codes = lane.codes_for(8, 256, 0b0110, 0b010)
    return "\n".join(deck.transmitter([1, 0, 1], 1e-9) + deck.slice(codes))


def frontend_deck():
    return (ROOT / "benches" / "frontend.sp").read_text()


def frontend_pads(text):
    return sorted(set(re.findall(r"^x\S+\s+(rxp\w*)\s", text, re.MULTILINE | re.IGNORECASE)))


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_lane_and_frontend_pad_capacitance_equal():
    texts = project_texts()
    lane_pad = pad_capacitance(texts + [lane_deck()], "rxp")
    pads = frontend_pads(frontend_deck())
    assert pads, "the frontend deck instantiates no front end on an rxp net"
    for pad in pads:
        assert pad_capacitance(texts + [frontend_deck()], pad.lower()) == pytest.approx(lane_pad, rel=1e-9)
    assert 150e-15 < lane_pad <= PAD_LIMIT


def test_channel_has_no_end_capacitor():
    path = ROOT / "build" / "channel" / "channel.sp"
    subckts, _ = read([path.read_text()])
    ports, body = subckts["channel"]
    for a, b, _ in capacitors(subckts, body, {p: p for p in ports}, "channel."):
        assert a not in ports and b not in ports


def test_pad_input_capacitance_with_devices(tmp_path):
    """Capacitance into rxp at 1 GHz, CTLE gates and slicer load included."""
    texts = project_texts()
    deck = "\n".join([
        "* pad capacitance",
        ".include " + str(Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")),
        ".param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_cap=0.15e-15",
        *[f".include {path}" for path in sorted((ROOT / "build" / "cells").glob("*.spice"))],
        *[f".include {ROOT / block}" for block in lane.BLOCKS[:2]],
        "vdd vdd 0 0.7",
        "vhi hi 0 0.7",
        "vtst rxp 0 dc 0.448 ac 1",
        "vtsn rxn 0 dc 0.448 ac 1 180",
        "xfe rxp rxn outp outn lo lo hi hi hi lo hi hi vdd 0 frontend",
        "vlo lo 0 0",
        "xsl outp outn lo lo lo lo lo lo lo lo d0 d1 d2 d3 e0 e1 e2 e3 vdd 0 slicers",
        ".ac lin 1 1g 1g",
        ".control",
        "run",
        "let y = -i(vtst)",
        "let cin = imag(y) / (2 * pi * 1e9)",
        "print cin",
        ".endc",
        ".end",
    ])
    (tmp_path / "pad.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nosdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    match = re.search(r"^cin\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    assert 150e-15 < float(match.group(1)) <= PAD_LIMIT
