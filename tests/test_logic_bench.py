import pytest

from guasar import logic_bench


def test_summary_reads_the_last_lines():
    output = "FAIL at 1 ns: x\nconversions = 156\nchecks = 700\nfailures = 2\n"
    assert logic_bench.summary(output) == {"conversions": 156, "checks": 700, "failures": 2}


@pytest.mark.parametrize("output", ["conversions = 156\nchecks = 700\n",
                                    "conversions = 156\nchecks = 700\nfailures = 0\nfailures = 0\n",
                                    "conversions = 156\nchecks = 700\nfailures = none\n",
                                    "conversions = 12\nchecks = 700\nfailures = 0\n"])
def test_a_missing_repeated_garbled_or_short_summary_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(output)
