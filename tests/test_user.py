"""The user's flow (make trim, make measure): its checks refuse bad input before any simulation,
and its figures on stand-in conversions have known answers."""

import json

import pytest

from querycap import convert, user

CASES = convert.ROOT / "tests/cases/user"
GOOD = CASES / "coefficients.json"   # BASE 27, gain 0.206 pF, offset 2.003 pF, made on the case files
BITS = "01" * 48


@pytest.fixture(autouse=True)
def case_files(monkeypatch):
    """The case files stand in for the macro's SPICE files and the compiled logic."""
    files = {name: CASES / ("logic_a.vvp" if name.endswith(".vvp") else "macro.spice") for name in user.MACRO_FILES}
    monkeypatch.setattr(user, "MACRO_FILES", files)
    return files


@pytest.fixture
def simulated(monkeypatch):
    """Stand-in conversions: each returns the x that `xs` gives for its capacitance and mode (or
    for its capacitance alone); every conversion asked for is kept. Without this fixture any
    simulation fails the test."""
    calls = []
    xs = {}

    def result(c):
        dout = convert.accumulate(c, BITS) if c.cycles == 96 else None
        x = xs.get((c.cx_pf, c.chopped), xs.get(c.cx_pf))
        return convert.Result(c, BITS, x, 12.5, 0, (), dout, (), (), x)

    def run(conversion, folder, header_text, netlist_path, report=None):
        calls.append(conversion)
        return result(conversion)

    def run_all(conversions, folder, header_text, netlist_path, report=None):
        calls.extend(conversions)
        return [result(c) for c in conversions]

    def probe_die(folder, header_text, netlist_path, tester, report=None):
        calls.append("probes")
        return 1.03, 27, []

    monkeypatch.setattr(convert, "run", run)
    monkeypatch.setattr(convert, "run_all", run_all)
    monkeypatch.setattr(convert, "probe_die", probe_die)
    return calls, xs


@pytest.fixture(autouse=True)
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("a simulation was started")
    for name in ("run", "run_all", "probe_die"):
        monkeypatch.setattr(convert, name, refuse)
    monkeypatch.setattr(convert.subprocess, "run", refuse)
    monkeypatch.setattr(convert.subprocess, "Popen", refuse)


def environment(tmp_path, **changes):
    """A command bench's environment at a corner whose conditions differ from the tester's."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "cells_measure.spice"),
              "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.32",
              "SIGNOFF_TEMP": "105", "SIGNOFF_VTRIM": "1.2", "SIGNOFF_TTRIM": "27", "SIGNOFF_PROCESS": "tt",
              "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ", "SIGNOFF_SEED": "",
              "QUERYCAP_COEFFICIENTS": str(GOOD), "QUERYCAP_CX": "2.031"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def refused(capsys, command, environ, words, check=False):
    """The command exits with 2, says `words` and simulates nothing (no_ngspice is in force)."""
    status = user.main([command] + (["--check"] if check else []), environ)
    err = capsys.readouterr().err
    assert status == 2, err
    assert words in err and "nothing was simulated" in err
    return err


# IDENTITY OF THE NETLISTS

def test_identity_known_answers():
    # cells: `grep -v '^\*' FILE | sha256sum`; the first comment names the bench, so trim and measure agree
    cells = "03ef81b41e2070c68617e544b6696b560ddd5c6621954ec5bebe58d0bb1862eb"
    assert user.cells_sha256(CASES / "cells_trim.spice") == cells
    assert user.cells_sha256(CASES / "cells_measure.spice") == cells
    assert user.cells_sha256(CASES / "cells_other.spice") != cells   # one wiring capacitance changed
    # two builds of the same logic differ only in the addresses that Icarus writes
    vvp = "42321cab88d6ec79e1563a069a0cdc8da11420cf0eeed7cdb9ede3ae19a6c5f0"
    assert (CASES / "logic_a.vvp").read_bytes() != (CASES / "logic_b.vvp").read_bytes()
    assert user.vvp_sha256(CASES / "logic_a.vvp") == user.vvp_sha256(CASES / "logic_b.vvp") == vvp
    assert user.vvp_sha256(CASES / "logic_other.vvp") != vvp   # one bit select changed
    assert user.file_sha256(CASES / "macro.spice") == "c47e03e19c3f408057d027a32152583137ef409521a28ceb0d38bba538e6b45d"
    assert json.loads(GOOD.read_text())["netlists"] == user.netlist_identity(CASES / "cells_trim.spice")


# MEASURE

def test_measure_known_answer(tmp_path, simulated, capsys):
    calls, xs = simulated
    xs[2.031] = 0.1
    environ = environment(tmp_path, QUERYCAP_LEN="256", QUERYCAP_CP1="2.5", QUERYCAP_CP2="4", QUERYCAP_RX="20")
    assert user.main(["measure"], environ) == 0
    (conversion,) = calls
    assert (conversion.cx_pf, conversion.base, conversion.cycles) == (2.031, 27, 256)
    assert (conversion.cp1_pf, conversion.cp2_pf, conversion.rx_ohm) == (2.5, 4.0, 20e9)
    assert conversion.conditions == convert.Conditions(1.32, 105.0)   # the corner's, not the tester's
    out = capsys.readouterr().out
    # Cx = 2.003 + 0.206 x 0.1 = 2.0236 pF, 7.4 fF below the element
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line and ":" not in line)
    assert float(figures["cx_pF"]) == pytest.approx(2.0236, abs=1e-6)
    assert float(figures["err_fF"]) == pytest.approx(-7.4, abs=1e-3)
    assert figures["base"] == "27" and figures["cycles"] == "256"
    assert float(figures["idd_uA"]) == pytest.approx(12.5)
    assert "cpu_core_min" in figures


def test_measure_defaults_are_the_benches(tmp_path, simulated):
    calls, xs = simulated
    xs[2.0] = 0.0
    environ = environment(tmp_path, QUERYCAP_CX="2.0", QUERYCAP_LEN="", QUERYCAP_CP1="", QUERYCAP_RX=None)
    assert user.main(["measure"], environ) == 0
    (conversion,) = calls
    assert (conversion.cycles, conversion.cp1_pf, conversion.cp2_pf, conversion.rx_ohm) == (96, 5.0, 5.0, 10e9)
    text = convert.deck(conversion, "header.spice", "cells.spice")
    assert "cp1 cxd 0 5.0p" in text and "cp2 cxs 0 5.0p" in text and "rx cxd cxs 1e+10" in text
    assert "rlen1 len1 0 1k" in text and "rlen0 len0 0 1k" in text


def test_measure_deck_takes_the_element_and_length():
    element = convert.Conversion("m", 2.031, 27, 1024, convert.Conditions(1.2, 27.0), 2.5, 4.0, 20e9)
    text = convert.deck(element, "header.spice", "cells.spice")
    assert "cx cxd cxs 2.031p" in text and "cp1 cxd 0 2.5p" in text and "cp2 cxs 0 4.0p" in text
    assert "rx cxd cxs 2e+10" in text
    assert "rlen1 len1 vdd_bench 1k" in text and "rlen0 len0 vdd_bench 1k" in text
    assert convert.run_us(element) == pytest.approx(2.5 + 1026 * 5.0 + 0.5)


def test_overloaded_conversion_fails(tmp_path, simulated, capsys):
    _, xs = simulated
    xs[2.031] = 0.8
    assert user.main(["measure"], environment(tmp_path)) == 1
    assert "usable range" in capsys.readouterr().err


# TRIM

def test_trim_writes_coefficients_and_identity(tmp_path, simulated, capsys):
    calls, xs = simulated
    xs.update({1.9: -0.5, 2.1: 0.4708737864077671})   # the line of 0.206 pF and 2.003 pF
    path = tmp_path / "trim" / "coefficients.json"
    environ = environment(tmp_path, QUERYCAP_COEFFICIENTS=str(path), QUERYCAP_CX=None,
                          SIGNOFF_NETLIST=str(CASES / "cells_trim.spice"))
    assert user.main(["trim"], environ) == 0
    assert calls[0] == "probes"
    tester = convert.Conditions(1.2, 27.0)
    assert [(c.cx_pf, c.base, c.cycles, c.conditions, c.chopped) for c in calls[1:]] == [
        (1.9, 27, 96, tester, False), (2.1, 27, 96, tester, False), (1.9, 27, 96, tester, True),
        (2.1, 27, 96, tester, True)]
    record = json.loads(path.read_text())
    assert record["base"] == 27
    assert record["gain_pF"] == pytest.approx(0.206, rel=1e-12)
    assert record["offset_pF"] == pytest.approx(2.003, rel=1e-12)
    # the chopped conversions decode as the unchopped ones here, so the chopped line is the same
    assert record["chopped_offset_pF"] == pytest.approx(2.003, rel=1e-12)
    assert record["chopped_gain_pF"] == pytest.approx(0.206, rel=1e-12)
    assert record["netlists"] == json.loads(GOOD.read_text())["netlists"]
    assert record["die"] == {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "seed": ""}
    assert "dout_diff = 0" in capsys.readouterr().out
    # and a measurement takes it
    calls.clear()
    xs[2.031] = 0.1
    assert user.main(["measure"], environment(tmp_path, QUERYCAP_COEFFICIENTS=str(path))) == 0
    assert calls[0].base == 27


def chopped_file(tmp_path, offset=1.9987):
    """The good case file with the chopped mode's offset added."""
    record = json.loads(GOOD.read_text())
    record["chopped_offset_pF"] = offset
    path = tmp_path / "chopped.json"
    path.write_text(json.dumps(record))
    return path


def test_chopped_measure_known_answer(tmp_path, simulated, capsys):
    calls, xs = simulated
    xs[(2.031, True)] = 0.15
    xs[(2.031, False)] = 0.1
    environ = environment(tmp_path, QUERYCAP_COEFFICIENTS=str(chopped_file(tmp_path)), QUERYCAP_CHOP="1")
    assert user.main(["measure"], environ) == 0
    (conversion,) = calls
    assert conversion.chopped and (conversion.cx_pf, conversion.base, conversion.cycles) == (2.031, 27, 96)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line and ":" not in line)
    # Cx = 1.9987 + 0.206 x 0.15 = 2.0296 pF, with the chopped offset, not the unchopped one
    assert float(figures["cx_pF"]) == pytest.approx(2.0296, abs=1e-6)
    assert float(figures["err_fF"]) == pytest.approx(-1.4, abs=1e-3)
    assert figures["chop"] == "1" and figures["dout_diff"] == "0"
    calls.clear()
    environ["QUERYCAP_CHOP"] = "0"
    assert user.main(["measure"], environ) == 0
    assert not calls[0].chopped


@pytest.mark.parametrize("check", [False, True])
def test_chopped_measure_refuses_a_file_without_the_chopped_offset(tmp_path, capsys, check):
    refused(capsys, "measure", environment(tmp_path, QUERYCAP_CHOP="1"), "holds no chopped offset", check)


@pytest.mark.parametrize("value", ["2", "yes", "-1", "1.0"])
def test_other_chop_values_refused(tmp_path, capsys, value):
    refused(capsys, "measure", environment(tmp_path, QUERYCAP_CHOP=value), "0 converts unchopped, 1 chopped")


def test_trim_refuses_a_path_it_cannot_write(tmp_path, capsys):
    refused(capsys, "trim", environment(tmp_path, QUERYCAP_COEFFICIENTS=str(tmp_path)), "is a folder")
    refused(capsys, "trim", environment(tmp_path, QUERYCAP_COEFFICIENTS=str(tmp_path)), "is a folder", check=True)


def test_trim_refuses_missing_logic(tmp_path, capsys, case_files):
    case_files["build/cosim/qc_logic.vvp"] = tmp_path / "none.vvp"
    refused(capsys, "trim", environment(tmp_path, QUERYCAP_COEFFICIENTS=str(tmp_path / "c.json")), "run make first")


# THE COEFFICIENT FILE

def damaged(tmp_path, how):
    text = GOOD.read_text()
    record = json.loads(text)
    if how == "missing":
        return tmp_path / "none.json"
    if how == "empty":
        text = ""
    elif how == "truncated_half":
        text = text[: len(text) // 2]
    elif how == "truncated_end":
        text = text[:-3]
    elif how == "garbled_number":
        text = text.replace('"gain_pF": 0.206', '"gain_pF": 0.2O6')
    elif how == "garbled_bytes":
        text = text[:40] + "\x00\xff#!" + text[44:]
    elif how == "base_as_text":
        text = text.replace('"base": 27', '"base": "27"')
    elif how == "no_netlists":
        del record["netlists"]
        text = json.dumps(record)
    elif how == "sha_not_hex":
        record["netlists"]["cells"] = "z" * 64
        text = json.dumps(record)
    elif how == "one_netlist_left_out":
        del record["netlists"]["spice/qc_logic.spice"]
        text = json.dumps(record)
    elif how == "no_die":
        del record["die"]
        text = json.dumps(record)
    path = tmp_path / f"{how}.json"
    path.write_text(text, errors="surrogateescape")
    return path


@pytest.mark.parametrize("how, words", [
    ("missing", "no coefficient file"), ("empty", "not a trim coefficient file"),
    ("truncated_half", "not a trim coefficient file"), ("truncated_end", "not a trim coefficient file"),
    ("garbled_number", "not a trim coefficient file"), ("garbled_bytes", "not a trim coefficient file"),
    ("base_as_text", "is not a code"), ("no_netlists", "its netlists are unknown"),
    ("sha_not_hex", "its netlists are unknown"), ("one_netlist_left_out", "its netlists are unknown"),
    ("no_die", "no record of the die"),
])
@pytest.mark.parametrize("check", [False, True])
def test_bad_coefficient_file_refused(tmp_path, capsys, how, words, check):
    environ = environment(tmp_path, QUERYCAP_COEFFICIENTS=str(damaged(tmp_path, how)))
    refused(capsys, "measure", environ, words, check)


@pytest.mark.parametrize("changes, words", [
    ({"SIGNOFF_NETLIST": str(CASES / "cells_other.spice")}, "changed since: cells)"),
    ({"vvp": "logic_other.vvp"}, "changed since: build/cosim/qc_logic.vvp)"),
    ({"spice": "changed"}, "changed since: spice/querycap.spice, spice/qc_logic.spice, sg13g2_stdcell.spice)"),
])
def test_file_made_on_other_netlists_refused(tmp_path, capsys, case_files, changes, words):
    if changes.pop("vvp", None):
        case_files["build/cosim/qc_logic.vvp"] = CASES / "logic_other.vvp"
    if changes.pop("spice", None):
        changed = tmp_path / "macro.spice"
        changed.write_text((CASES / "macro.spice").read_text().replace("1meg", "2meg"))
        for name in case_files:
            if not name.endswith(".vvp"):
                case_files[name] = changed
    environ = environment(tmp_path, **changes)
    refused(capsys, "measure", environ, words)
    if "SIGNOFF_NETLIST" not in changes:   # the files besides the cells are checked before the sign-off starts
        refused(capsys, "measure", environ, words, check=True)


def test_logic_rebuilt_alike_is_the_same_netlist(tmp_path, case_files, simulated):
    calls, xs = simulated
    xs[2.031] = 0.1
    case_files["build/cosim/qc_logic.vvp"] = CASES / "logic_b.vvp"
    assert user.main(["measure"], environment(tmp_path)) == 0
    assert len(calls) == 1


def test_other_die_refused(tmp_path, capsys):
    refused(capsys, "measure", environment(tmp_path, SIGNOFF_PROCESS="ss"), "another die")


# ARGUMENTS

@pytest.mark.parametrize("length", ["100", "0", "95", "32", "96.0", "2048", "abc", "-96", "1e3"])
@pytest.mark.parametrize("check", [False, True])
def test_other_lengths_refused(tmp_path, capsys, length, check):
    refused(capsys, "measure", environment(tmp_path, QUERYCAP_LEN=length), "96, 256, 512 or 1024 cycles", check)


@pytest.mark.parametrize("length", ["96", "256", "512", "1024", " 512 "])
def test_the_four_lengths_taken(length):
    assert user.element_from({"QUERYCAP_CX": "2.0", "QUERYCAP_LEN": length}).cycles == int(length)


@pytest.mark.parametrize("cx, words", [("1.89", "outside the element's range"), ("2.11", "outside"),
                                       ("0.2031", "outside"), ("2031", "outside"), ("-2.0", "outside"),
                                       ("", "no element given"), ("two", "not a number"), ("nan", "not a finite"),
                                       ("inf", "not a finite")])
@pytest.mark.parametrize("check", [False, True])
def test_element_outside_the_range_refused(tmp_path, capsys, cx, words, check):
    refused(capsys, "measure", environment(tmp_path, QUERYCAP_CX=cx), words, check)


def test_element_range_inclusive():
    assert user.element_from({"QUERYCAP_CX": "1.9"}).cx_pf == 1.9
    assert user.element_from({"QUERYCAP_CX": "2.1"}).cx_pf == 2.1
    with pytest.raises(user.UsageError):
        user.element_from({"QUERYCAP_CX": "2.1001"})


@pytest.mark.parametrize("name, value, words", [("QUERYCAP_CP1", "5.5", "0 to 5 pF"), ("QUERYCAP_CP2", "-1", "0 to 5 pF"),
                                                ("QUERYCAP_RX", "5", "below"), ("QUERYCAP_RX", "ten", "not a number")])
def test_parasitics_and_shunt_outside_the_specification_refused(tmp_path, capsys, name, value, words):
    refused(capsys, "measure", environment(tmp_path, **{name: value}), words)


def test_incomplete_signoff_environment_refused(tmp_path, capsys):
    refused(capsys, "measure", environment(tmp_path, SIGNOFF_VDD=None), "incomplete")
    refused(capsys, "trim", environment(tmp_path, SIGNOFF_CAP=None, QUERYCAP_COEFFICIENTS=str(tmp_path / "c.json")),
            "incomplete")
