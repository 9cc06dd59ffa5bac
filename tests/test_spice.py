"""Parsing helpers of the ngspice runner."""

import pytest

from epigap import spice


def test_read_values_takes_meas_and_print_lines():
    output = "state0              =  1.043065e+00 at=  1.5e-04\nstate1 = 6.8e-01\n"
    values = spice.read_values(output, ["state0", "state1"])
    assert values == {"state0": 1.043065, "state1": 0.68}


def test_read_values_refuses_missing_and_repeated_names():
    with pytest.raises(spice.SimulationError, match="found 0"):
        spice.read_values("state0 = 1.0\n", ["state1"])
    with pytest.raises(spice.SimulationError, match="found 2"):
        spice.read_values("state0 = 1.0\nstate0 = 2.0\n", ["state0"])


def test_read_values_does_not_match_a_longer_name():
    with pytest.raises(spice.SimulationError, match="found 0"):
        spice.read_values("state10 = 1.0\n", ["state1"])


def test_nodeset_lists_every_net():
    line = spice.nodeset({"vref": 1.0431, "xdut.a": 0.68})
    assert line == ".nodeset v(vref)=1.0431 v(xdut.a)=0.68\n"


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.environment()


WRNODEV = """\
* Intermediate Transient Solution
* Circuit: * epigap power-up of every code
* Recorded at simulation time: 4e-05
.ic v(vref) = 1.04303
.ic v(xdut.xbias.xreplica.xqa.xq1.s1) = -8.1517e-10
.ic v(xdut.xstartup.en) = 0.0112652
"""


def test_read_nodes_takes_every_node(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(WRNODEV)
    assert spice.read_nodes(path) == {"vref": 1.04303, "xdut.xbias.xreplica.xqa.xq1.s1": -8.1517e-10,
                                      "xdut.xstartup.en": 0.0112652}


@pytest.mark.parametrize("garbled", [
    ".ic v(vref) = 1.04303 junk\n",
    ".ic v(vref) = 1.0.4\n",
    ".ic v(vref = 1.04303\n",
    "Warning: Command wrnodev is ignored!\n",
])
def test_read_nodes_refuses_a_garbled_line(tmp_path, garbled):
    path = tmp_path / "nodes.txt"
    path.write_text(WRNODEV + garbled)
    with pytest.raises(spice.SimulationError, match="nodes.txt:7"):
        spice.read_nodes(path)


def test_read_nodes_refuses_an_empty_or_missing_file(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("* Intermediate Transient Solution\n")
    with pytest.raises(spice.SimulationError, match="no node voltages"):
        spice.read_nodes(path)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_nodes(tmp_path / "absent.txt")


def test_powerup_is_retried_with_finer_steps(monkeypatch, capsys):
    steps = []

    def powerup_state(paths, folder, code, temp=None, name="powerup", step="100n", fine=2):
        steps.append(step)
        if step != "20n":
            raise spice.SimulationError(f"{name}: Timestep too small")
        return {"vref": 1.03}
    monkeypatch.setattr(spice, "powerup_state", powerup_state)
    assert spice.powerup_state_retried({}, ".", 4, temp=25) == {"vref": 1.03}
    assert steps == ["100n", "50n", "20n"]
    assert "powerup_50n.log" in capsys.readouterr().out


def test_powerup_that_stalls_at_every_step_fails(monkeypatch):
    def powerup_state(*args, **kwargs):
        raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(spice, "powerup_state", powerup_state)
    with pytest.raises(spice.SimulationError, match="every step limit"):
        spice.powerup_state_retried({}, ".", 4)
