# ----------------------------------------------------------------------------
# test_logic.py  evaluation of cell functions
# ----------------------------------------------------------------------------

import pytest

from exsumma import logic


@pytest.mark.parametrize("text", ["A & X", "X & A", "~X", "A ^ (B | X)"])
@pytest.mark.parametrize("level", [0, 1])
def test_name_that_is_not_an_input(text, level):
    with pytest.raises(logic.FunctionError, match="X is not an input"):
        logic.evaluate(logic.parse(text), {"A": level, "B": level})


@pytest.mark.parametrize("text, value", [("1'b1", 1), ("1'b0", 0), ("~1'b0 & A", 1)])
def test_constants_need_no_input(text, value):
    assert logic.evaluate(logic.parse(text), {"A": 1}) == value
