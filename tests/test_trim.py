from averingtune import ngspice

trim = ngspice.load_bench("trim")


def test_staircase_codes_try_both_neighbours():
    assert trim.staircase_codes(13) == [13, 14, 12]


def test_staircase_codes_stay_inside_the_dac():
    assert trim.staircase_codes(31) == [31, 30]
    assert trim.staircase_codes(0) == [0, 1]
