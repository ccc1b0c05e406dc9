from averingtune import ngspice

trim = ngspice.load_bench("trim")


def test_staircase_codes_try_both_neighbours():
    assert trim.staircase_codes(13) == [13, 14, 12]


def test_staircase_codes_stay_inside_the_dac():
    assert trim.staircase_codes(31) == [31, 30]
    assert trim.staircase_codes(0) == [0, 1]


def test_next_code_from_one_run_follows_the_dac_line():
    # 433e6 * (32 + 13) / 500e6 - 32 = 6.97, and 433e6 * 45 / 380e6 - 32 = 19.28
    assert trim.next_code({13: 500e6}) == 7
    assert trim.next_code({13: 380e6}) == 19


def test_next_code_from_two_runs_takes_their_line():
    # 11 MHz a code between codes 3 and 13: 3 + (433 - 450) / 11 = 1.45, in either order
    assert trim.next_code({13: 560e6, 3: 450e6}) == 1
    assert trim.next_code({3: 450e6, 13: 560e6}) == 1
    # falling frequencies: 20 + (433 - 420) / -2 = 13.5, a swapped sign would give 26.5
    assert trim.next_code({20: 420e6, 25: 410e6}) == 14


def test_next_code_steps_past_a_code_run_already():
    # the line points back at code 2, so the search steps one code below it
    assert trim.next_code({2: 440e6, 4: 470e6}) == 1


def test_next_code_ends_at_the_range():
    assert trim.next_code({0: 450e6, 13: 560e6}) is None
    assert trim.next_code({31: 400e6, 20: 380e6}) is None


def test_staircase_steps_are_at_most_50_mv_with_25_mv_ends():
    steps = [round(b - a, 6) for a, b in zip(trim.STAIRCASE, trim.STAIRCASE[1:])]
    assert trim.STAIRCASE[0] == -0.25 and trim.STAIRCASE[-1] == 0.25
    assert all(0 < step <= 0.05 for step in steps)
    assert steps[0] == steps[-1] == 0.025


def test_staircase_halves_cover_the_span_and_share_zero():
    lower, upper = trim.HALVES["lower"], trim.HALVES["upper"]
    assert lower[-1] == upper[0] == 0.0
    assert lower[:-1] + upper == trim.STAIRCASE


def test_labels_keep_sign_and_millivolts():
    assert trim.label(-0.225) == "m225"
    assert trim.label(0.05) == "p050"
    assert trim.label(0.0) == "000"
