import numpy as np
import pytest

from querycap import convert, loop

TT = convert.Conditions(1.2, 27.0)


def waveform(path, bits, busy_start_us=12.5, cycles_after=1, idd_ua=10.0, vdd=1.2, out2_mv=None,
             strobe=True, u1=None):
    """A wrdata-style file: BUSY high for len(bits) cycles, the strobe high from 5 ns into each
    cycle for half a period, bs changing 20 ns in, OUT2 - REF2 stepping 1 us in (out2_mv[k] from
    1 us into cycle k - 1, so the strobe that starts cycle k sees it), and OUT1 at 0.5 V in the
    first half of each cycle and u1[k] units of VDD Cref / Cint1 above it in the second, each 20 ns late."""
    period = convert.PERIOD_US * 1e-6
    start = busy_start_us * 1e-6
    time = np.arange(0.0, start + (len(bits) + cycles_after) * period, 10e-9)
    busy = np.where((time >= start) & (time < start + len(bits) * period), vdd, 0.0)
    cycle = np.floor((time - start - 20e-9) / period).astype(int)
    level = np.array([int(bits[k]) if 0 <= k < len(bits) else 0 for k in cycle]) * vdd
    current = np.full_like(time, -idd_ua * 1e-6)
    phase = np.mod(time - start, period)
    strobe_level = np.where((phase >= 5e-9) & (phase < period / 2), vdd, 0.0) if strobe else 0.0 * time
    if out2_mv is None:
        out2_mv = [(1.0 if b == "1" else -1.0) for b in bits]
    held = np.floor((time - start - 1e-6) / period).astype(int) + 1
    diff = np.array([out2_mv[k] if 0 <= k < len(out2_mv) else 0.0 for k in held]) * 1e-3
    ref2 = np.full_like(time, 0.6)
    u1 = u1 or [0.0] * len(bits)
    late = time - start - 20e-9
    step = np.array([u1[k] if 0 <= k < len(u1) else 0.0 for k in np.floor(late / period).astype(int)])
    out1 = 0.5 + np.where(np.mod(late, period) >= period / 2, step * vdd * 0.2 / 3.0, 0.0)
    table = np.column_stack([time, level, time, busy, time, current, time, ref2 + diff, time, ref2,
                             time, strobe_level, time, out1])
    np.savetxt(path, table)
    return path


def test_bits_and_current_read_back(tmp_path):
    bits = "0110100111010010" * 2
    path = waveform(tmp_path / "bits.txt", bits, idd_ua=12.5)
    conversion = convert.Conversion("probe", 2.0, 30, 32, TT)
    read, idd, *_ = convert.read_bits(path, conversion)
    assert read == bits
    assert idd == pytest.approx(12.5, rel=1e-6)


def test_first_cycle_is_the_one_after_busy_rises(tmp_path):
    # a stream shifted by one cycle must not read back as the original
    bits = "1" + "0" * 31
    path = waveform(tmp_path / "bits.txt", bits)
    read, *_ = convert.read_bits(path, convert.Conversion("probe", 2.0, 30, 32, TT))
    assert read[0] == "1" and read[1:] == "0" * 31


def test_out2_at_each_bits_own_strobe(tmp_path):
    # OUT2 - REF2 is taken at the strobe that starts each cycle, not at the next cycle's
    bits = "0110100111010010" * 2
    levels = [float(k) - 16.0 for k in range(32)]
    path = waveform(tmp_path / "bits.txt", bits, out2_mv=levels)
    _, _, strobe_mv, *_ = convert.read_bits(path, convert.Conversion("probe", 2.0, 30, 32, TT))
    assert np.allclose(strobe_mv, levels, atol=1e-6)


def test_end_state_read_before_the_last_edge(tmp_path):
    # 32 cycles: U2 after the last one is what the strobe after it sees, out2_mv[32]
    bits = "0110100111010010" * 2
    levels = [0.0] * 32 + [13.2]
    u1 = [0.0] * 31 + [-1.5]
    path = waveform(tmp_path / "bits.txt", bits, out2_mv=levels, u1=u1)
    _, _, _, u2_ends, u1_ends = convert.read_bits(path, convert.Conversion("probe", 2.0, 30, 32, TT))
    assert u2_ends == pytest.approx((13.2e-3 / (1.2 * 0.033 / 1.5),), rel=1e-9)
    assert u2_ends[0] == pytest.approx(0.5, rel=1e-9)
    assert u1_ends == pytest.approx((-1.5,), rel=1e-6)


def test_chopped_bits_skip_the_half_way_reset(tmp_path):
    # 96 decoded cycles and the reset cycle between the halves, where BUSY stays high
    first, second = "01" * 24, "0011" * 12
    bits = first + "1" + second
    levels = [0.0] * 97 + [-6.6]
    levels[48] = 19.8
    u1 = [0.0] * 97
    u1[47], u1[96] = 0.25, -0.75
    path = waveform(tmp_path / "bits.txt", bits, out2_mv=levels, u1=u1)
    conversion = convert.Conversion("test_chop_208", 2.08, 30, 96, TT, chopped=True)
    read, _, strobe_mv, u2_ends, u1_ends = convert.read_bits(path, conversion)
    assert read == first + second
    assert len(strobe_mv) == 96
    unit = 1.2 * 0.033 / 1.5 * 1e3
    assert u2_ends == pytest.approx((19.8 / unit, -6.6 / unit), rel=1e-9)
    assert u1_ends == pytest.approx((0.25, -0.75), rel=1e-6)
    # read as an unchopped conversion of the same length, the stream is one cycle short of BUSY
    with pytest.raises(convert.SimulationError, match="BUSY"):
        convert.read_bits(waveform(tmp_path / "short.txt", first + second, out2_mv=levels), conversion)


def test_residue_free_x_on_the_ideal_loop():
    # the loop's own end state takes the residue out exactly, in both modes
    x = 0.3141
    whole = loop.simulate(x, 96)
    bits = "".join(map(str, whole.bits))
    plain = convert.Conversion("test", 2.0, 30, 96, TT)
    assert abs(convert.decode(plain, bits) - x) > 1e-6
    assert convert.residue_free(plain, bits, (whole.u2[-1],)) == pytest.approx(x, abs=1e-12)
    offset = 0.0421
    halves = [loop.simulate(sense * x + offset, 48) for sense in (1.0, -1.0)]
    bits = "".join("".join(map(str, half.bits)) for half in halves)
    chopped = convert.Conversion("test", 2.0, 30, 96, TT, chopped=True)
    assert convert.decode(chopped, bits) == pytest.approx(x, abs=2.0 / 48)
    assert convert.residue_free(chopped, bits, (halves[0].u2[-1], halves[1].u2[-1])) == pytest.approx(x, abs=1e-12)
    assert convert.accumulate(chopped, bits) == sum(
        (48 - j + 1) * (2 * int(b) - 1) for j, b in enumerate(bits[:48])) - sum(
        (48 - j + 1) * (2 * int(b) - 1) for j, b in enumerate(bits[48:]))


def test_cycles_without_a_strobe_are_refused(tmp_path):
    path = waveform(tmp_path / "bits.txt", "01" * 16, strobe=False)
    with pytest.raises(convert.SimulationError):
        convert.read_bits(path, convert.Conversion("probe", 2.0, 30, 32, TT))


def test_busy_too_short_is_refused(tmp_path):
    path = waveform(tmp_path / "bits.txt", "01" * 16)
    with pytest.raises(convert.SimulationError):
        convert.read_bits(path, convert.Conversion("trim", 2.0, 30, 96, TT))


def test_missing_and_garbled_waveforms_are_refused(tmp_path):
    conversion = convert.Conversion("probe", 2.0, 30, 32, TT)
    with pytest.raises(convert.SimulationError):
        convert.read_bits(tmp_path / "none.txt", conversion)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2 0\nnot a number\n")
    with pytest.raises(convert.SimulationError):
        convert.read_bits(garbled, conversion)


def test_mid_level_bs_is_refused(tmp_path):
    path = waveform(tmp_path / "bits.txt", "01" * 16)
    table = np.loadtxt(path)
    table[:, 1] = 0.6
    np.savetxt(path, table)
    with pytest.raises(convert.SimulationError):
        convert.read_bits(path, convert.Conversion("probe", 2.0, 30, 32, TT))


def test_header_takes_the_tester_conditions():
    header = ".lib models mos_ss\n.temp -40\n.param vdd=1.08\n.param vtrim=1.2\n"
    text = convert.corner_header(header, convert.Conditions(1.2, 27.0))
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".lib models mos_ss" in text and ".param vtrim=1.2" in text
    with pytest.raises(convert.SimulationError):
        convert.corner_header(".lib models mos_ss\n", TT)


def test_deck_sets_the_base_pins_and_length():
    conversion = convert.Conversion("test_200", 2.0, 41, 96, TT)
    text = convert.deck(conversion, "header.spice", "cells.spice")
    # 41 = 101001
    assert "rbase5 base5 vdd_bench 1k" in text and "rbase4 base4 0 1k" in text
    assert "rbase0 base0 vdd_bench 1k" in text and "rbase1 base1 0 1k" in text
    assert "rlen1 len1 0 1k" in text and "rlen0 len0 0 1k" in text
    assert "cx cxd cxs 2.0p" in text
    assert "rchop chop 0 1k" in text


def test_chopped_deck_raises_chop_and_runs_one_more_cycle():
    conversion = convert.Conversion("test_chop_208", 2.08, 30, 96, TT, chopped=True)
    text = convert.deck(conversion, "header.spice", "cells.spice")
    assert "rchop chop vdd_bench 1k" in text
    assert convert.run_us(conversion) == pytest.approx(2.5 + 99 * 5.0 + 0.5)
    assert f"meas tran w_dvalid find v(dvalid) at={convert.run_us(conversion) - 0.1:g}u" in text
    with pytest.raises(ValueError, match="whole length"):
        convert.deck(convert.Conversion("probe", 1.9, 30, 32, TT, chopped=True), "header.spice", "cells.spice")


def test_clock_edges_listed_at_the_period():
    line = convert.clock_pwl(20.0)
    values = line[line.index("(") + 1:-1].split()
    times = [float(t[:-1]) for t in values[2::2]]
    # four points an edge pair, rising at 2.5 + 5 k us, high for 2.5 us less the edges
    assert times[:8] == [2.5, 2.51, 4.99, 5.0, 7.5, 7.51, 9.99, 10.0]
    assert times == sorted(times)
    assert len(times) == 4 * 4


def word_file(path, word, dvalid=1.2, vdd=1.2, drop=None, level=None):
    """print's output of the end-of-run measures: DVALID, then DOUT from bit 20 down."""
    lines = [f"w_dvalid = {dvalid:e}"]
    for bit in range(convert.WORD_BITS - 1, -1, -1):
        if bit == drop:
            continue
        value = level if bit == 0 and level is not None else vdd * ((word >> bit) & 1)
        lines.append(f"w_dout{bit} = {value:e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_word_read_back_in_twos_complement(tmp_path):
    conversion = convert.Conversion("test_200", 2.0, 30, 96, TT)
    mask = (1 << convert.WORD_BITS) - 1
    assert convert.read_word(word_file(tmp_path / "a.txt", 4657), conversion) == 4657
    assert convert.read_word(word_file(tmp_path / "b.txt", -4657 & mask), conversion) == -4657
    assert convert.read_word(word_file(tmp_path / "c.txt", 1), conversion) == 1
    assert convert.read_word(word_file(tmp_path / "d.txt", 1 << 20), conversion) == -(1 << 20)


def test_word_refused_without_dvalid_or_a_pin(tmp_path):
    conversion = convert.Conversion("test_200", 2.0, 30, 96, TT)
    with pytest.raises(convert.SimulationError, match="DVALID is low"):
        convert.read_word(word_file(tmp_path / "a.txt", 5, dvalid=0.0), conversion)
    with pytest.raises(convert.SimulationError, match="expected the levels"):
        convert.read_word(word_file(tmp_path / "b.txt", 5, drop=3), conversion)
    with pytest.raises(convert.SimulationError, match="not at a logic level"):
        convert.read_word(word_file(tmp_path / "c.txt", 5, level=0.6), conversion)
    with pytest.raises(convert.SimulationError, match="no decoder word"):
        convert.read_word(tmp_path / "missing.txt", conversion)


def test_deck_reads_the_word_before_the_run_ends():
    conversion = convert.Conversion("test_200", 2.0, 30, 96, TT)
    text = convert.deck(conversion, "header.spice", "cells.spice")
    stop = convert.run_us(conversion)
    assert stop == pytest.approx(2.5 + 98 * 5.0 + 0.5)
    assert f"meas tran w_dout0 find v(dout0) at={stop - 0.1:g}u" in text
    assert f"meas tran w_dvalid find v(dvalid) at={stop - 0.1:g}u" in text


def test_bench_figures_with_the_model_and_the_live_word(tmp_path, monkeypatch):
    """convert_bench on stand-in conversions: known x for each, an offset of 4 fF that only the
    unchopped ones carry at the corner (it drifted since the trim), the RTL word of each, and a
    model whose test points sit 0.3 fF above the transistors' and 0.2 fF in chopped mode."""
    bits = "01" * 48

    def fake_run_all(conversions, folder, header_text, netlist_path, report=None):
        results = []
        for c in conversions:
            x = (c.cx_pf - 2.0) / 0.2
            if not c.chopped and c.name.startswith("test"):
                x += 0.004 / 0.2
            dout = convert.accumulate(c, bits[:c.cycles]) if c.cycles == 96 else None
            if c.name == "test_chop_208":
                dout += 1
            # a residue of 0.01 that the end state takes back out
            results.append(convert.Result(c, bits[:c.cycles], x + 0.01, 12.0, 0, tuple(
                (0.5 if b == "1" else -0.5) for b in bits[:c.cycles]), dout, (0.0,) * (1 + c.chopped),
                (0.0,) * (1 + c.chopped), x))
        return results

    def fake_model(folder, header_text, netlist_path, tester, corner, chopped_points):
        return (convert.trim.Coefficients(30, 0.2, 2.0), {cx: cx + 0.0003 for cx in convert.TEST_PF},
                {cx: cx - 0.0002 for cx in chopped_points})

    monkeypatch.setattr(convert, "run_all", fake_run_all)
    monkeypatch.setattr(convert, "model_test_points", fake_model)
    monkeypatch.setattr(convert.trim, "estimate_mim", lambda points: 1.0)
    monkeypatch.setattr(convert.trim, "choose_base", lambda points: 30)
    figures, _ = convert.convert_bench(tmp_path, "", "", TT, TT, compare_model=True)
    assert figures["err_fF"] == pytest.approx(4.0, abs=1e-9)
    assert figures["err_208_fF"] == pytest.approx(4.0, abs=1e-9)
    assert figures["chop_err_fF"] == pytest.approx(0.0, abs=1e-9)
    assert figures["free_chop_err_208_fF"] == pytest.approx(0.0, abs=1e-9)
    assert figures["trim_chopped_offset_pF"] == pytest.approx(2.0 - 0.2 * 0.01, abs=1e-12)
    assert figures["xfree_test_chop_208"] == pytest.approx(0.4, abs=1e-12)
    assert figures["x_test_chop_208"] == pytest.approx(0.41, abs=1e-12)
    assert figures["model_diff_fF"] == pytest.approx(4.0 - 0.3)
    assert figures["model_chop_diff_fF"] == pytest.approx(0.2)
    assert figures["dout_diff"] == 1
    assert "test_chop_192" not in {r.conversion.name for r in _}
    figures, results = convert.convert_bench(tmp_path, "", "", TT, TT, compare_model=False,
                                             chopped_points=convert.CHOPPED_POINTS_PF)
    assert "model_diff_fF" not in figures and "model_chop_diff_fF" not in figures
    assert {"test_chop_192", "test_chop_200", "test_chop_208", "trim_chop_190"} <= {r.conversion.name for r in results}


def test_probe_runs_end_after_their_own_cycles():
    probe = convert.Conversion("probe_30_190", 1.9, 30, 32, TT)
    assert convert.run_us(probe) == pytest.approx(2.5 + 34 * 5.0 + 0.5)
    assert "meas tran" not in convert.deck(probe, "header.spice", "cells.spice")
