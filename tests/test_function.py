import itertools
import math

import pytest

from itwire.characterise.function import FunctionError, parse, side_states


def vectors(pins):
    for levels in itertools.product((False, True), repeat=len(pins)):
        yield dict(zip(pins, levels))


# PARSER
@pytest.mark.parametrize("text, reference", [
    ("!A", lambda v: not v["A"]),
    ("A'", lambda v: not v["A"]),
    ("A * B", lambda v: v["A"] and v["B"]),
    ("A & B", lambda v: v["A"] and v["B"]),
    ("A B", lambda v: v["A"] and v["B"]),
    ("A + B", lambda v: v["A"] or v["B"]),
    ("A | B", lambda v: v["A"] or v["B"]),
    ("A ^ B", lambda v: v["A"] != v["B"]),
    ("!A B", lambda v: (not v["A"]) and v["B"]),
    ("A + B C", lambda v: v["A"] or (v["B"] and v["C"])),
    ("A | B ^ C", lambda v: v["A"] or (v["B"] != v["C"])),
    ("(A + B)' C", lambda v: (not (v["A"] or v["B"])) and v["C"]),
    ("!(A & (B | C))", lambda v: not (v["A"] and (v["B"] or v["C"]))),
    ("(A1 & A2) | (B1 & B2)", lambda v: (v["A1"] and v["A2"]) or (v["B1"] and v["B2"])),
])
def test_parse_matches_truth_table(text, reference):
    function = parse(text)
    for vector in vectors(function.inputs):
        assert function(vector) == reference(vector), vector


def test_xor_binds_tighter_than_and():
    function = parse("A & B ^ C")
    for vector in vectors(("A", "B", "C")):
        assert function(vector) == (vector["A"] and (vector["B"] != vector["C"])), vector


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "", "A B)", "& A", "!"])
def test_bad_function_fails(text):
    with pytest.raises(FunctionError):
        parse(text)


def test_function_naming_a_pin_that_is_not_an_input_fails():
    with pytest.raises(FunctionError, match="B"):
        parse("A & B", ("A",))


# SIDE STATES
def test_inverter_has_one_state():
    states = side_states(parse("!A"), "A")
    assert len(states) == 1
    assert states[0].sense == "negative_unate"
    assert states[0].values == ()
    assert states[0].when == ""


def test_and_or_states_on_a1():
    states = side_states(parse("(A1 & A2) | (B1 & B2)"), "A1")
    assert [s.sense for s in states] == ["positive_unate"] * 3
    assert [s.when for s in states] == ["A2 & !B1 & !B2", "A2 & !B1 & B2", "A2 & B1 & !B2"]


def test_xor_states_have_both_senses():
    states = side_states(parse("A ^ B"), "A")
    assert [(s.when, s.sense) for s in states] == [("!B", "positive_unate"), ("B", "negative_unate")]


@pytest.mark.parametrize("text", ["!A", "A", "(A1 & A2) | (B1 & B2)", "A ^ B", "!((A & B) | (B & C) | (A & C))"])
def test_when_strings_select_sensitising_vectors(text):
    function = parse(text)
    for pin in function.inputs:
        states = side_states(function, pin)
        conditions = [parse(s.when, function.inputs) if s.when else None for s in states]
        for vector in vectors(function.inputs):
            low, high = function({**vector, pin: False}), function({**vector, pin: True})
            chosen = [s for s, c in zip(states, conditions) if c is None or c(vector)]
            if low == high:
                assert not chosen, (pin, vector)
                continue
            assert len(chosen) == 1, (pin, vector)
            assert chosen[0].sense == ("positive_unate" if high else "negative_unate")

