"""The ngspice runner: corners read from the locked limits file, and a failed run that must raise."""

import os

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


def stand_in_ngspice(tmp_path, monkeypatch, line):
    """An ngspice on PATH that only prints `line` (sh, evaluated as it starts); returns a deck to run."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(f"#!/bin/sh\necho \"{line}\"\n")
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    deck = tmp_path / "any.spice"
    deck.write_text("any deck\n.end\n")
    return deck


def test_ngspice_runs_at_the_runners_nice(tmp_path, monkeypatch):
    deck = stand_in_ngspice(tmp_path, monkeypatch, "niceness = $(nice)")
    text = ngspice.run(deck, tmp_path / "run")
    assert ngspice.NICE == 10
    assert ngspice.printed(text, "niceness") == [str(min(19, os.nice(0) + ngspice.NICE))]


def test_printed_values_come_in_order_and_only_from_their_own_lines():
    from celsi import ngspice
    log = "x = 1\nprefix x = 9\nx = 2.5e-3  \nxx = 7\nx=3\n"
    assert ngspice.printed(log, "x") == ["1", "2.5e-3", "3"]
    assert ngspice.printed(log, "y") == []


# ---- corner headers and signoff's environment, against the locked corners --------------------------

def write_header(path, first, temp="25", vdd="1.8", vtt="0.9"):
    """A header in the layout of signoff's (first line, .temp, .param vdd, .param vtt), without the kit."""
    path.write_text(f"{first}\n.option seed=1 \n.temp {temp}\n.param vdd={vdd}\n.param vtt={vtt}\n")
    return path


def test_each_locked_corners_header_reads_as_that_corner(tmp_path):
    headers = {"tt_025C_1v80": ("* run at tt, 1.8 V, 25 C", "25", "1.8", "0.9"),
               "ss_125C_1v71": ("* run at ss, 1.71 V, 125 C, res high, cap high", "125", "1.71", "0.855"),
               "ff_n40C_1v89": ("* run at ff, 1.89 V, -40 C, res low, cap low", "-40", "1.89", "0.945")}
    for name, fields in headers.items():
        path = write_header(tmp_path / f"{name}.spice", *fields)
        assert ngspice.read_header(path) == ngspice.CORNERS[name]
        assert ngspice.header_corner(path) == name
        assert ngspice.check_corner(name, path, ngspice.CORNERS[name].vdd, ngspice.CORNERS[name].vtt) == \
            ngspice.CORNERS[name]


@pytest.mark.parametrize("fields, words", [
    (("* run at tt, 1.8 V, 25 C, res high, cap low", "25", "1.8", "0.9"), "res high and cap low"),
    (("* run at tt, 1.8 V, 25 C", "27", "1.8", "0.9"), ".temp 27"),
    (("* run at tt, 1.8 V, 25 C", "25", "1.71", "0.9"), ".param vdd 1.71"),
    (("* run at tt, 1.8 V, 25 C", "25", "1.8", "x"), "not a number"),
    (("* corner tt", "25", "1.8", "0.9"), "first line"),
    (("* tt_025C_1v80", "25", "1.8", "0.9"), "no kit include"),
])
def test_a_garbled_header_is_refused(tmp_path, fields, words):
    with pytest.raises(ngspice.InputError, match=words.replace(".", r"\.")):
        ngspice.read_header(write_header(tmp_path / "h.spice", *fields))


def test_a_header_of_no_locked_corner_and_supplies_of_another_are_refused(tmp_path):
    # the tt header at the ss corner's vtt: a header of no locked corner
    odd = write_header(tmp_path / "odd.spice", "* run at tt, 1.8 V, 25 C", vtt="0.855")
    with pytest.raises(ngspice.InputError, match="none of the locked corners"):
        ngspice.header_corner(odd)
    tt = write_header(tmp_path / "tt.spice", "* run at tt, 1.8 V, 25 C")
    with pytest.raises(ngspice.InputError, match="is corner tt_025C_1v80, not ss_125C_1v71"):
        ngspice.check_corner("ss_125C_1v71", tt)
    # vdd and vtt each checked, in both orders of a wrong one
    with pytest.raises(ngspice.InputError, match="vdd 1.89 V"):
        ngspice.check_corner("tt_025C_1v80", tt, 1.89, 0.9)
    with pytest.raises(ngspice.InputError, match="vtt 0.945 V"):
        ngspice.check_corner("tt_025C_1v80", tt, 1.8, 0.945)
    with pytest.raises(ngspice.InputError, match="nokit"):
        ngspice.check_corner("nokit_025C_1v80", tt)


def test_signoff_inputs_of_a_good_environment(tmp_path):
    header = write_header(tmp_path / "header.spice", "* run at ss, 1.71 V, 125 C, res high, cap high", "125",
                          "1.71", "0.855")
    (tmp_path / "cells.spice").write_text(".subckt nokit_cell a b\nr1 a b 1k\n.ends nokit_cell\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_CORNER": "ss_125C_1v71", "SIGNOFF_VDD": "1.71", "SIGNOFF_VTT": "0.855", "SIGNOFF_PROCESS": "ss",
           "SIGNOFF_TEMP": "125"}
    found = ngspice.signoff_inputs(env)
    assert found == ngspice.SignoffInputs(tmp_path, header, tmp_path / "cells.spice", "ss_125C_1v71", 1.71, 0.855)
    for name, value, words in (("SIGNOFF_VDD", "nan", "not a finite number"), ("SIGNOFF_VDD", "1.8", "vdd 1.8 V"),
                               ("SIGNOFF_VTT", "", "$SIGNOFF_VTT not set"), ("SIGNOFF_CORNER", "tt_025C_1v80",
                                                                             "not tt_025C_1v80")):
        with pytest.raises(ngspice.InputError, match=words.replace("$", r"\$").replace(".", r"\.")):
            ngspice.signoff_inputs(env | {name: value})


def test_the_command_parser_refuses_in_one_line(capsys):
    parser = ngspice.CommandParser(prog="python3 -m celsi.nokit")
    parser.add_argument("--count", type=int, required=True)
    with pytest.raises(SystemExit) as stop:
        parser.parse_args(["--count", "two"])
    assert stop.value.code == 2
    assert capsys.readouterr().err == "python3 -m celsi.nokit: argument --count: invalid int value: 'two' (see --help)\n"
    assert ngspice.one_line("first\n\n second \n") == "first; second"


KIT = "$PDK_ROOT/sky130A/libs.tech/combined"        # as text only: these headers are read, never simulated


def named_header(path, name, process, rescap, temp, vdd, vtt):
    """A command bench's header as signoff writes it: the corner's name, the kit's corner includes, the
    settings."""
    path.write_text(f"* {name}\n.include {KIT}/continuous/parameters_fet_{process}.spice\n"
                    f".include {KIT}/corners/{process}.spice\n.include {KIT}/corners/{process}/specialized_cells.spice\n"
                    f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice\n"
                    f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice\n"
                    f".option seed=1 \n.temp {temp}\n.param vdd={vdd}\n.param vtt={vtt}\n")
    return path


def test_a_command_benchs_header_names_its_corner(tmp_path):
    cases = {"tt_025C_1v80": ("tt", "typical", "25", "1.8", "0.9"), "ss_125C_1v71": ("ss", "high", "125", "1.71", "0.855"),
             "ff_n40C_1v89": ("ff", "low", "-40", "1.89", "0.945")}
    for name, fields in cases.items():
        path = named_header(tmp_path / f"{name}.spice", name, *fields)
        assert ngspice.read_header(path) == ngspice.CORNERS[name]
        assert ngspice.header_corner(path) == name


@pytest.mark.parametrize("name, fields, words", [
    ("ss_125C_1v71", ("tt", "typical", "25", "1.8", "0.9"), "names ss_125C_1v71, its settings are tt_025C_1v80"),
    ("tt_025C_1v80", ("ss", "high", "125", "1.71", "0.855"), "names tt_025C_1v80, its settings are ss_125C_1v71"),
    ("nokit_025C_1v80", ("tt", "typical", "25", "1.8", "0.9"), "names nokit_025C_1v80, none of the locked"),
    ("tt_025C_1v80", ("tt", "high", "25", "1.8", "0.9"), "none of the locked corners"),
])
def test_a_named_header_at_odds_with_its_settings_is_refused(tmp_path, name, fields, words):
    with pytest.raises(ngspice.InputError, match=words):
        ngspice.header_corner(named_header(tmp_path / "h.spice", name, *fields))


def test_a_named_header_without_the_kits_corner_or_with_two_is_refused(tmp_path):
    path = named_header(tmp_path / "h.spice", "tt_025C_1v80", "tt", "typical", "25", "1.8", "0.9")
    text = path.read_text()
    path.write_text("".join(line + "\n" for line in text.splitlines() if "/corners/" not in line))
    with pytest.raises(ngspice.InputError, match="no kit include of its process"):
        ngspice.read_header(path)
    path.write_text(text + f".include {KIT}/corners/ss.spice\n")
    with pytest.raises(ngspice.InputError, match="processes"):
        ngspice.read_header(path)
    # a deck's header whose first line and kit include disagree
    deck = write_header(tmp_path / "deck.spice", "* run at tt, 1.8 V, 25 C")
    deck.write_text(deck.read_text() + f".include {KIT}/corners/ff.spice\n")
    with pytest.raises(ngspice.InputError, match="process tt is not the kit include's ff"):
        ngspice.read_header(deck)


def test_a_run_at_the_idle_priority_goes_under_chrt_and_the_others_under_nice():
    assert ngspice.priority(idle=True) == ["chrt", "--idle", "0"]
    assert ngspice.priority() == ["nice", "-n", str(ngspice.NICE)]


def test_whole_number_env_takes_its_floor():
    assert ngspice.whole_number_env("N", 5, {"N": "0"}, least=0) == 0
    with pytest.raises(ngspice.InputError, match="from 1 up"):
        ngspice.whole_number_env("N", 5, {"N": "0"})


def test_ngspice_runs_at_the_idle_priority_where_asked(tmp_path, monkeypatch):
    deck = stand_in_ngspice(tmp_path, monkeypatch, "policy = $(chrt -p $$ | head -1 | sed 's/.*: //')")
    assert ngspice.printed(ngspice.run(deck, tmp_path / "idle", idle=True), "policy") == ["SCHED_IDLE"]
    assert ngspice.printed(ngspice.run(deck, tmp_path / "plain"), "policy") == ["SCHED_OTHER"]


def test_copy_inputs_puts_header_and_cells_beside_the_deck_and_refuses_a_missing_one(tmp_path):
    (tmp_path / "h").write_text("header")
    (tmp_path / "c").write_text("cells")
    ngspice.copy_inputs(tmp_path / "run", tmp_path / "h", tmp_path / "c")
    assert (tmp_path / "run" / "header.spice").read_text() == "header"
    assert (tmp_path / "run" / "cells.spice").read_text() == "cells"
    ngspice.copy_inputs(tmp_path / "run", tmp_path / "run" / "header.spice", tmp_path / "c")   # itself: kept
    assert (tmp_path / "run" / "header.spice").read_text() == "header"
    with pytest.raises(ngspice.InputError, match="cells.spice: no file"):
        ngspice.copy_inputs(tmp_path / "other", tmp_path / "h", tmp_path / "absent")
    assert not (tmp_path / "other").exists()


# ---- a folder or a binary file in a header's or a deck's place ---------------------------------------

def rc_deck_and_header(tmp_path):
    from test_commands import header_text
    (tmp_path / "rc.spice").write_text("rc divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n.endc\n.end\n")
    (tmp_path / "header.spice").write_text(header_text("ff_n40C_1v89"))
    return tmp_path / "rc.spice", tmp_path / "header.spice"


@pytest.mark.parametrize("which", ["deck", "header"])
def test_a_folder_in_a_decks_or_a_headers_place_is_said_to_be_a_folder(which, tmp_path):
    from test_commands import command, refused
    deck, header = rc_deck_and_header(tmp_path)
    folder = tmp_path / "a_folder"
    folder.mkdir()
    given = {"deck": (folder, header), "header": (deck, folder)}[which]
    line = refused(command("ngspice", given[0], "--header", given[1], "--out", tmp_path / "out"),
                   "ngspice:", f"{folder} is a folder, not a file")
    assert "no such file" not in line and not (tmp_path / "out").exists()
    with pytest.raises(ngspice.InputError, match="is a folder, not a file"):
        ngspice.need_file(folder, "corner header")
    with pytest.raises(ngspice.CannotRun, match="is a folder, not a file"):
        ngspice.check_deck(folder)
    with pytest.raises(ngspice.InputError, match="header.spice: .* is a folder, not a file"):
        ngspice.copy_inputs(tmp_path / "run", folder, header)
    assert not (tmp_path / "run").exists()


BINARY = b"\x7fELF\x02\x01\x01\x00\x00\x00" + bytes(range(256)) * 4 + b"\n.end\n"


@pytest.mark.parametrize("which", ["deck", "header"])
def test_a_binary_deck_or_header_is_refused_without_its_bytes(which, tmp_path):
    """A binary file (NUL bytes) as the deck or the header: one line of printable ASCII that says it is
    not text and where its first NUL is, none of its bytes echoed."""
    from test_commands import command, refused
    deck, header = rc_deck_and_header(tmp_path)
    (deck if which == "deck" else header).write_bytes(BINARY)
    result = command("ngspice", deck, "--header", header, "--out", tmp_path / "out")
    line = refused(result, "ngspice:", "not a text file (a NUL byte at byte 7)")
    assert result.stderr.isascii() and all(c.isprintable() for c in line) and "ELF" not in line
    assert len(line) < 160 and not (tmp_path / "out").exists()


def test_a_deck_of_garbage_without_nul_bytes_is_quoted_by_a_short_escaped_excerpt(tmp_path):
    deck = tmp_path / "garbled.spice"
    deck.write_bytes(b"a title\n" + b"\xff\xfe\x01\x1b[31m" + b"x" * 500 + b"\n")
    with pytest.raises(ngspice.CannotRun) as raised:
        ngspice.check_deck(deck)
    message = str(raised.value)
    quoted = message.split("its last card is ", 1)[1].split(", not .end")[0]
    assert quoted == "'\\ufffd\\ufffd\\x01\\x1b[31m" + "x" * 32 + "'..."         # 8 + 32 characters
    assert message.isascii() and all(c.isprintable() for c in message)


def test_excerpt_and_binary_at_known_answers():
    assert ngspice.excerpt("abc") == "'abc'"
    assert ngspice.excerpt("y" * 40) == "'" + "y" * 40 + "'"
    assert ngspice.excerpt("y" * 41) == "'" + "y" * 40 + "'..."
    assert ngspice.excerpt("\x00\xffé\n", limit=2) == "'\\x00\\xff'..."
    assert ngspice.binary_at(b"text\n") is None and ngspice.binary_at(b"ab\x00c\x00") == 2
    assert ngspice.binary_at(b"\x00") == 0 and ngspice.binary_at(b"") is None
