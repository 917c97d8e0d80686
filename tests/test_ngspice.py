"""The ngspice runner: corners read from the locked limits file, and a failed run that must raise."""

import pytest

from celsi import ngspice


def test_corners_are_the_limits_file_corners():
    corners = ngspice.CORNERS
    assert list(corners) == ["tt_025C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
    assert corners["ss_125C_1v71"] == ngspice.Corner("ss", 1.71, 125.0, "high", 0.855)
    assert corners["ff_n40C_1v89"].passives == "low" and corners["tt_025C_1v80"].passives == "typ"


def test_a_garbled_limits_file_fails(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(KeyError):
        ngspice.read_corners(garbled)


def test_a_deck_with_an_error_fails(tmp_path):
    deck = tmp_path / "bad.spice"
    deck.write_text("a deck that names a subcircuit nobody defines\nx1 a b nokit_undefined_cell\n.end\n")
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.run(deck, tmp_path / "run")


def test_a_good_deck_runs_with_one_thread(tmp_path):
    deck = tmp_path / "rc.spice"
    deck.write_text("rc divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    text = ngspice.run(deck, tmp_path / "run")
    assert "v(b) = 5.0000000000e-01" in text          # numdgt=10 of the runner's .spiceinit
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_printed_values_come_in_order_and_only_from_their_own_lines():
    from celsi import ngspice
    log = "x = 1\nprefix x = 9\nx = 2.5e-3  \nxx = 7\nx=3\n"
    assert ngspice.printed(log, "x") == ["1", "2.5e-3", "3"]
    assert ngspice.printed(log, "y") == []
