import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import mmd_post  # noqa: E402

T = 555.56e-12


def edges_for(ratios, start=10e-9):
    edges = [start]
    for ratio in ratios:
        edges.append(edges[-1] + ratio * T)
    return np.array(edges)


def alternating_schedule(edges, ratios):
    # the word for ratios[j] is requested half a period after edge j-1
    schedule = [(0.0, mmd_post.word_for(ratios[0]))]
    for j, ratio in enumerate(ratios[1:], start=1):
        schedule.append((edges[j - 1] + 0.5 * T, mmd_post.word_for(ratio)))
    return schedule


def test_clean_alternation_has_no_glitch():
    ratios = [11, 12] * 10
    edges = edges_for(ratios)
    counted, glitches = mmd_post.classify(edges, T, alternating_schedule(edges, ratios), 0.0)
    assert (counted, glitches) == (20, 0)


def test_one_planted_glitch_counts_one():
    ratios = [11, 12] * 10
    edges = edges_for(ratios[:7] + [8] + ratios[8:])
    counted, glitches = mmd_post.classify(edges, T, alternating_schedule(edges, ratios), 0.0)
    assert (counted, glitches) == (20, 1)


def test_fractional_period_is_a_glitch():
    ratios = [12] * 6
    edges = edges_for(ratios)
    edges[3:] += 0.4 * T
    counted, glitches = mmd_post.classify(edges, T, [(0.0, mmd_post.word_for(12))], 0.0)
    assert (counted, glitches) == (6, 1)


def test_too_few_edges_fail():
    with pytest.raises(ValueError):
        mmd_post.classify(edges_for([12]), T, [(0.0, mmd_post.word_for(12))], 0.0)


def test_requests_decode_the_bits():
    t = np.linspace(0, 10e-9, 2001)
    bits = []
    for bit in range(8):
        before = (mmd_post.word_for(11) >> bit) & 1
        after = (mmd_post.word_for(12) >> bit) & 1
        bits.append(np.interp(t, [0, 5e-9, 5.03e-9, 10e-9], [before, before, after, after]) * 1.2)
    schedule = mmd_post.requests(t, bits, 0.6)
    assert [mmd_post.RATIO_OF_WORD[word] for _, word in schedule] == [11, 12]
    assert schedule[1][0] == pytest.approx(5.015e-9, abs=5e-12)


def test_offsets_missed_counts_the_gaps():
    edges = np.arange(0, 400) * 16 * T
    schedule = [(0.0, mmd_post.word_for(8))]
    # every period here is 16 input periods long, so every pair needs offsets 0 to 15
    for old, new in mmd_post.PAIRS:
        for k in range(16):
            if (old, new, k) == (15, 8, 14):
                continue
            # the return to the old word lands at offset 0, two edges on
            back = edges[edges > schedule[-1][0]][1] + 0.5 * T
            schedule.append((back, mmd_post.word_for(old)))
            base = edges[edges > back][1]
            schedule.append((base + (k + 0.5) * T, mmd_post.word_for(new)))
    assert mmd_post.offsets_missed(edges, T, schedule) == 1


def test_pair_never_changed_counts_its_offsets():
    edges = np.arange(0, 50) * 12 * T
    schedule = [(0.0, mmd_post.word_for(11)), (edges[3] + 0.5 * T, mmd_post.word_for(12))]
    # 11 to 12 at offset 0 of a 12 period, and nothing else
    assert mmd_post.offsets_missed(edges, T, schedule) == 11 + 12 + 8 + 15 + 12 + 8


def test_delays_take_the_clocking_input_edge():
    clock_edges = np.arange(0, 100) * T
    first_cell = clock_edges[[10, 22, 34]] + 40e-12
    fb = first_cell + 600e-12
    fb_delay, reads = mmd_post.delays(fb, clock_edges, first_cell, [fb - 2e-9])
    assert fb_delay == pytest.approx(640.0)
    assert reads[0] == pytest.approx(-2000.0)


def test_decoder_matches_the_table():
    assert mmd_post.word_for(12) == 0b00110000
    assert mmd_post.word_for(8) == 0b00100000
    with pytest.raises(ValueError):
        mmd_post.word_for(32)


def test_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        mmd_post.main()


def test_garbled_wave_fails(tmp_path, monkeypatch):
    (tmp_path / "mmd_wave.txt").write_text("time v(fb)\n0 0.1\n1e-12 nan\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        mmd_post.main()


def held_schedule(ratios, wrong=None):
    """Edges and requests for words held one after another, each requested half a period after an
    edge. wrong maps a period index to the length the chain gives it in place of the right one."""
    lengths = [ratios[0], ratios[0]] + list(ratios)
    for index, length in (wrong or {}).items():
        lengths[index] = length
    edges = edges_for(lengths)
    schedule = [(0.0, mmd_post.word_for(ratios[0]))]
    for j, ratio in enumerate(ratios):
        schedule.append((edges[j] + 0.5 * T, mmd_post.word_for(ratio)))
    return edges, schedule


HELD = [n for n in range(8, 13) for _ in range(3)] + [12, 12]
SETTLED_NINE = 2 + HELD.index(9)


def test_every_held_ratio_is_settled():
    edges, schedule = held_schedule(HELD)
    assert mmd_post.steady_missed(edges, T, schedule, 0.0) == 0


def test_wrong_settled_period_counts_its_ratio():
    edges, schedule = held_schedule(HELD, {SETTLED_NINE: 10})
    assert mmd_post.steady_missed(edges, T, schedule, 0.0) == 1


def test_half_a_period_off_counts():
    edges, schedule = held_schedule(HELD, {SETTLED_NINE: 9.5})
    assert mmd_post.steady_missed(edges, T, schedule, 0.0) == 1


def test_unsettled_period_is_not_judged():
    # a period next to a change is judged by classify alone
    edges, schedule = held_schedule(HELD, {SETTLED_NINE - 1: 13})
    assert mmd_post.steady_missed(edges, T, schedule, 0.0) == 0


def test_ratio_never_held_counts():
    # 10 is held for two periods only, so it never has a settled period
    edges, schedule = held_schedule([8, 8, 8, 9, 9, 9, 10, 10, 11, 11, 11, 12, 12, 12, 12])
    assert mmd_post.steady_missed(edges, T, schedule, 0.0) == 1


def write_lv(folder, lines):
    path = folder / "mmd_lv.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_lv_worst_takes_the_largest_in_either_order(tmp_path):
    for values in ((1.21, 1.35), (1.35, 1.21)):
        path = write_lv(tmp_path, [f"v(xdut.xcell1.kb)-v(xdut.xcell1.xb) {values[0]} 1.1 1.0 0.9",
                                   f"v(xdut.xcell0.mo) {values[1]} 0.8 0.7 0.6"])
        found = mmd_post.lv_voltages(path, cases=1)
        assert mmd_post.lv_worst(found) == (1.35, "v(xdut.xcell0.mo)" if values[1] > values[0]
                                            else "v(xdut.xcell1.kb)-v(xdut.xcell1.xb)")


def test_held_worst_is_judged_apart_from_the_peak(tmp_path):
    path = write_lv(tmp_path, ["v(xdut.xbuf.ga) 1.49 0.93 0.92 0.91", "v(xdut.xcell2.kb) 1.31 1.28 1.20 1.19"])
    found = mmd_post.lv_voltages(path, cases=1)
    assert mmd_post.lv_worst(found) == (1.49, "v(xdut.xbuf.ga)")
    assert mmd_post.lv_worst(found, which=1) == (1.28, "v(xdut.xcell2.kb)")
    assert mmd_post.lv_worst(found, which=3) == (1.19, "v(xdut.xcell2.kb)")


def test_cases_keep_the_larger_of_each_in_either_order(tmp_path):
    for first, second in (("1.30 1.10 1.0 0.9", "1.25 1.20 0.9 0.9"), ("1.25 1.20 0.9 0.9", "1.30 1.10 1.0 0.9")):
        path = write_lv(tmp_path, [f"v(fb4) {first}", f"v(fb4) {second}"])
        assert mmd_post.lv_voltages(path) == {"v(fb4)": (1.30, 1.20, 1.0, 0.9)}


def test_pair_missing_from_a_case_fails(tmp_path):
    path = write_lv(tmp_path, ["v(fb4) 1.2 1.1 1 1", "v(fb) 1.2 1.1 1 1", "v(fb4) 1.2 1.1 1 1"])
    with pytest.raises(ValueError):
        mmd_post.lv_voltages(path)


def test_lv_worst_of_the_first_cell_skips_the_others(tmp_path):
    path = write_lv(tmp_path, ["v(xdut.xcell1.kb)-v(xdut.xcell1.xb) 1.52 1.2 1.2 1.2",
                               "v(fb)-v(xdut.xcell0.mob) 1.27 1.2 1.2 1.2",
                               "v(xdut.xcell0.s) 0.88 0.8 0.8 0.8"])
    found = mmd_post.lv_voltages(path, cases=1)
    assert mmd_post.lv_worst(found, mmd_post.FIRST_CELL) == (1.27, "v(fb)-v(xdut.xcell0.mob)")
    with pytest.raises(ValueError):
        mmd_post.lv_worst(found, "xdut.xcell9.")


@pytest.mark.parametrize("lines", [[], ["v(a) 1.2 1.1 1.0"], ["v(a) 1.2 1.1 1.0 0.9 0.8"], ["a 1.2 1.1 1 1"],
                                   ["v(a) nan 1 1 1"], ["v(a) 1.2 1 1 -0.2"], ["v(a) high 1 1 1"],
                                   ["v(a) step 4.9e-12"], ["v(a) 1.1 1.2 1.0 1.0"], ["v(a) 1.2 1.1 1.0 1.05"]])
def test_garbled_lv_list_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        mmd_post.lv_voltages(write_lv(tmp_path, lines), cases=1)


def test_missing_lv_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mmd_post.lv_voltages(tmp_path / "mmd_lv.txt")


FB = 100e-9 / 12  # a 1.2 GHz input divided by 10, with edges from 20 ns
FB_EDGES = 20e-9 + FB * np.arange(41)


def test_quarter_rate_fb4_has_no_error():
    assert mmd_post.fb4_errors(FB_EDGES, FB_EDGES[::4] + 0.3e-9, 0.0) == 0


def test_half_rate_fb4_counts_every_period():
    # fb divided by two gives 20 periods of two fb edges each
    assert mmd_post.fb4_errors(FB_EDGES, FB_EDGES[::2] + 0.3e-9, 0.0) == 20


def test_one_short_fb4_period_counts():
    fb4 = np.concatenate([FB_EDGES[:13:4], FB_EDGES[15::4]]) + 0.3e-9
    assert mmd_post.fb4_errors(FB_EDGES, fb4, 0.0) == 1


def test_stuck_fb4_counts_its_missing_periods():
    assert mmd_post.fb4_errors(FB_EDGES, [], 0.0) == 9
    assert mmd_post.fb4_errors(FB_EDGES, FB_EDGES[:1] + 0.3e-9, 0.0) == 9


def test_fb4_needs_fb_edges():
    with pytest.raises(ValueError):
        mmd_post.fb4_errors(FB_EDGES[:5], FB_EDGES[:5:4], 0.0)


STAT = "(ngspice) S 16948 16948 7230 0 -1 4194304 1792 0 0 0 {user} {system} 0 0 20 0 1 0 179202\n"


def test_cpu_takes_user_and_system_of_the_last_stat_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Reference value :  1.3e-0716950 " + STAT.format(user=28, system=9)
                   + "noise\n16950 " + STAT.format(user=70125, system=100))
    assert mmd_post.cpu_seconds(log, ticks=100) == pytest.approx(702.25)
    log.write_text("Total analysis time (seconds) = 700\n")
    with pytest.raises(ValueError):
        mmd_post.cpu_seconds(log)
    with pytest.raises(FileNotFoundError):
        mmd_post.cpu_seconds(tmp_path / "none.log")


def test_bench_schedule_covers_every_offset_and_ratio_in_the_cycle_model():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import mmd_words
    from test_divider_word import run_chain

    # times in input cycles; t0 is an fb edge with 11 settled, as the deck finds it
    settled, _ = run_chain({0: mmd_post.word_for(11)}, 500)
    t0 = next(edge for edge in settled if edge >= 440)
    requests, end = mmd_words.schedule()
    table = {0: mmd_post.word_for(11)}
    schedule = [(0.0, mmd_post.word_for(11))]
    for time, n in requests:
        # a request half a cycle after an input edge is first seen at the next edge
        table[t0 + int(time) + 1] = mmd_post.word_for(n)
        schedule.append((t0 + time, mmd_post.word_for(n)))
    edges, _ = run_chain(table, t0 + int(end) + 1)
    edges = np.array(edges, dtype=float)
    t_start = schedule[1][0] - 24
    assert mmd_post.classify(edges, 1.0, schedule, t_start)[1] == 0
    assert mmd_post.offsets_missed(edges, 1.0, schedule) == 0
    assert mmd_post.steady_missed(edges, 1.0, schedule, t_start) == 0


def test_deck_holds_the_current_word_sources():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import mmd_words

    lines = (pathlib.Path(mmd_post.__file__).parent / "mmd.sp").read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("vw0 "))
    last = next(index for index, line in enumerate(lines) if line.startswith("xd0 "))
    assert lines[first:last] == mmd_words.sources(mmd_words.schedule()[0])


def test_low_case_holds_every_ratio_in_the_cycle_model():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import mmd_words
    from test_divider_word import run_chain

    # times in 1.2 GHz input cycles from the start of the run
    requests, end = mmd_words.low_schedule()
    assert [n for _, n in requests] == [8, 9, 10, 11, 12]
    table, schedule = {}, []
    for time, n in requests:
        cycles = time / mmd_words.LOW_PERIOD
        table[int(cycles) + 1 if time else 0] = mmd_post.word_for(n)
        schedule.append((cycles, mmd_post.word_for(n)))
    edges, _ = run_chain(table, int(end / mmd_words.LOW_PERIOD))
    edges = np.array(edges, dtype=float)
    start = mmd_post.LOW_FROM / mmd_words.LOW_PERIOD
    assert mmd_post.steady_missed(edges, 1.0, schedule, start) == 0
    assert mmd_post.classify(edges, 1.0, schedule, start)[1] == 0
    assert mmd_post.fb4_errors(edges, edges[::4] + 0.5, start) == 0


def test_low_sources_add_up_to_the_requested_word():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import mmd_words

    for n in (8, 9, 10, 11, 12):
        for bit in range(8):
            total = mmd_words.level(11, bit) + (mmd_words.level(n, bit) - mmd_words.level(11, bit))
            assert total == (0 if (mmd_post.word_for(n) >> bit) & 1 else 1)
    lines = mmd_words.low_sources(mmd_words.low_schedule()[0])
    assert lines[0].startswith("vl0 nl0 0 pwl(0 {1*low*vdd} 36.0000n")


def test_deck_runs_past_the_last_fb_edge():
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
    import mmd_words

    text = (pathlib.Path(mmd_post.__file__).parent / "mmd.sp").read_text()
    stop = next(line.strip() for line in text.splitlines() if line.strip().startswith("let stop = tfb + "))
    after_t0 = float(stop.split("+")[1].strip().rstrip("n")) * 1e-9
    _, end = mmd_words.schedule()
    assert end * mmd_words.PERIOD <= after_t0 < end * mmd_words.PERIOD + 1e-9
