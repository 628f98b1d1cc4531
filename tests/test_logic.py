# ==============================================================================
# test_logic.py: functions, side states and the slowest state
# ==============================================================================

import numpy as np
import pytest

from ilex_ager.char.logic import parse_function, side_states, slowest, vectors
from ilex_ager.errors import InputError

A21OI = "(!A1&!B1) | (!A2&!B1)"


def test_a21oi_side_states():
    function = parse_function(A21OI)
    inputs = ["A1", "A2", "B1"]
    b1 = side_states(function, inputs, "B1")
    assert len(b1) == 3
    assert all(state.sense == "negative_unate" for state in b1)
    assert {state.others for state in b1} == {
        (("A1", False), ("A2", False)), (("A1", False), ("A2", True)), (("A1", True), ("A2", False))}
    assert [state.others for state in side_states(function, inputs, "A1")] == [(("A2", True), ("B1", False))]
    assert [state.others for state in side_states(function, inputs, "A2")] == [(("A1", True), ("B1", False))]


def test_operators_and_senses():
    function = parse_function("(A B) + C'")
    assert function.evaluate({"A": True, "B": True, "C": True})
    assert not function.evaluate({"A": True, "B": False, "C": True})
    assert function.evaluate({"A": False, "B": False, "C": False})
    assert side_states(function, ["A", "B", "C"], "A")[0].sense == "positive_unate"
    xor = parse_function("A ^ B")
    senses = sorted(state.sense for state in side_states(xor, ["A", "B"], "A"))
    assert senses == ["negative_unate", "positive_unate"]


def test_vectors_count():
    assert len(list(vectors(["A", "B", "C"]))) == 8


@pytest.mark.parametrize("text", ["(A & B", "A &", "A $ B", ""])
def test_garbled_function_fails(text):
    with pytest.raises(InputError):
        parse_function(text)


def test_function_of_unknown_pin_fails():
    with pytest.raises(InputError):
        side_states(parse_function("A & Q"), ["A", "B"], "A")


def test_slowest_state_both_orders():
    fast = np.array([[1.0, 2.0], [3.0, 4.0]])
    slow = np.array([[1.5, 1.0], [3.5, 4.5]])
    for order in ((("fast", fast), ("slow", slow)), (("slow", slow), ("fast", fast))):
        table, chosen = slowest(dict(order))
        assert np.array_equal(table, [[1.5, 2.0], [3.5, 4.5]])
        assert chosen[(0, 0)] == "slow" and chosen[(0, 1)] == "fast"


def test_slowest_of_nothing_fails():
    with pytest.raises(InputError):
        slowest({})
