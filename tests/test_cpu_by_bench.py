import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cpu_by_bench", Path(__file__).parent.parent / "scripts/cpu_by_bench.py")
cpu_by_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_by_bench)


def test_runs_add_up_by_bench():
    lines = ["10.50 0.50 /ci/build/signoff/vetsar/spec/converter/ss_1v62_m20C/code008",
             "3.00 1.00 /ci/build/signoff/vetsar/spec/converter/tt_1v80_27C/code008",
             "100.00 20.00 /ci/build/signoff/vetsar_core/spec/offset/tt_1v80_27C_sample_3",
             "Command exited with non-zero status 1", "2.00 0.00 /tmp/elsewhere"]
    totals = cpu_by_bench.table(lines)
    assert totals[("vetsar", "spec", "converter")] == [15.0, 2]
    assert totals[("vetsar_core", "spec", "offset")] == [120.0, 1]
    assert totals[("other", "", "/tmp/elsewhere")] == [2.0, 1]


@pytest.mark.parametrize("lines", [[], ["Command exited with non-zero status 1"], ["1.0 /ci/build"], ["x y /a"]])
def test_missing_or_garbled_log_fails(lines):
    with pytest.raises(ValueError):
        cpu_by_bench.table(lines)
