# ============================================================================
# test_cace_compare.py    CACE run against the sign-off run at tt
# ============================================================================
# Run by make cace-compare after make cace-short and signoff run.

import pytest

from ota.cace import compare

pytestmark = pytest.mark.cace


def test_cace_agrees_with_signoff_at_tt():
    table = compare.compare()
    for row, cace, signoff, unit, agrees, difference in table:
        print(f"{row:20s} CACE {cace:10.5g}  signoff {signoff:10.5g} {unit}")
    assert [row for row, *_, agrees, _ in table if not agrees] == []
