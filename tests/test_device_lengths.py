"""Gate lengths of thick-oxide devices in the netlists"""

from pathlib import Path

import pytest

from conftest import ROOT
from measure.netlist import logical_lines, parse_number, tokens

MINIMUM_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
NETLISTS = sorted((ROOT / "ip").glob("*.spice"))


def hv_devices(path):
    for line in logical_lines(path.read_text()):
        words = tokens(line)
        positional = [word for word in words if "=" not in word]
        model = positional[-1] if positional else ""
        if words[0].startswith("x") and model in MINIMUM_LENGTH:
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            yield words[0], model, parameters.get("l")


def test_netlists_exist():
    assert NETLISTS, "no netlists under ip/"


@pytest.mark.parametrize("path", NETLISTS, ids=[path.name for path in NETLISTS])
def test_hv_lengths(path):
    print(f"checking {path.name}")
    for name, model, length in hv_devices(path):
        value = parse_number(length) if length else None
        assert value is not None, f"{path.name}: {name} has no plain length (l={length})"
        assert value >= MINIMUM_LENGTH[model] * (1 - 1e-9), f"{path.name}: {name} {model} l={length}"


def test_short_device_is_caught(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt cell a b\nXM1 a b 0 0 sg13_hv_nmos w=10u l=0.45u ng=2\n"
                       "XM2 a b 0 0 sg13_hv_pmos w=10u\n+ l=500n\n.ends\n")
    found = {name: parse_number(length) for name, _, length in hv_devices(netlist)}
    assert found == {"xm1": pytest.approx(0.45e-6), "xm2": pytest.approx(0.5e-6)}
