import itertools

import pytest

import stave.kit
from stave import runner
from stave.netlist import parse_subcircuit, shifted_netlist
from stave.states import StateError, States, arcs, function, parse_states, states_job


def evaluate(expression: str, vector: dict) -> int:
    python = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    python = python.replace("*", " and ").replace("+", " or ")
    return int(bool(eval(python, {"__builtins__": {}}, dict(vector))))


VDD = 1.2

# TRUTH TABLES FROM THE DC DECK

EXPECTED = {
    "sg13g2_inv_1": {
        "inputs": ("A",),
        "output": "Y",
        "table": {(0,): 1, (1,): 0},
        "gates": {(0,): {"XP0": 0}, (1,): {"XP0": 1}},
        "arcs": [("Y_A", "Y", "A", {}, "", "", "negative_unate")],
        "function": lambda A: not A,
    },
    "sg13g2_nand2_2": {
        "inputs": ("A", "B"),
        "output": "Y",
        "table": {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0},
        "gates": {
            (0, 0): {"XP0": 0, "XP1": 0},
            (0, 1): {"XP0": 0, "XP1": 1},
            (1, 0): {"XP0": 1, "XP1": 0},
            (1, 1): {"XP0": 1, "XP1": 1},
        },
        "arcs": [
            ("Y_A_B1", "Y", "A", {"B": 1}, "B", "(B == 1'b1)", "negative_unate"),
            ("Y_B_A1", "Y", "B", {"A": 1}, "A", "(A == 1'b1)", "negative_unate"),
        ],
        "function": lambda A, B: not (A and B),
    },
    "sg13g2_o21ai_1": {
        "inputs": ("A1", "A2", "B1"),
        "output": "Y",
        "table": {
            (0, 0, 0): 1, (0, 0, 1): 1, (0, 1, 0): 1, (0, 1, 1): 0,
            (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 0,
        },
        "gates": {
            (0, 0, 0): {"XP0": 0, "XP1": 0, "XP2": 0},
            (0, 0, 1): {"XP0": 0, "XP1": 0, "XP2": 1},
            (0, 1, 0): {"XP0": 0, "XP1": 1, "XP2": 0},
            (0, 1, 1): {"XP0": 0, "XP1": 1, "XP2": 1},
            (1, 0, 0): {"XP0": 1, "XP1": 0, "XP2": 0},
            (1, 0, 1): {"XP0": 1, "XP1": 0, "XP2": 1},
            (1, 1, 0): {"XP0": 1, "XP1": 1, "XP2": 0},
            (1, 1, 1): {"XP0": 1, "XP1": 1, "XP2": 1},
        },
        "arcs": [
            ("Y_A1_A20_B11", "Y", "A1", {"A2": 0, "B1": 1}, "!A2&B1", "(A2 == 1'b0 && B1 == 1'b1)",
             "negative_unate"),
            ("Y_A2_A10_B11", "Y", "A2", {"A1": 0, "B1": 1}, "!A1&B1", "(A1 == 1'b0 && B1 == 1'b1)",
             "negative_unate"),
            ("Y_B1_A10_A21", "Y", "B1", {"A1": 0, "A2": 1}, "!A1&A2", "(A1 == 1'b0 && A2 == 1'b1)",
             "negative_unate"),
            ("Y_B1_A11_A20", "Y", "B1", {"A1": 1, "A2": 0}, "A1&!A2", "(A1 == 1'b1 && A2 == 1'b0)",
             "negative_unate"),
            ("Y_B1_A11_A21", "Y", "B1", {"A1": 1, "A2": 1}, "A1&A2", "(A1 == 1'b1 && A2 == 1'b1)",
             "negative_unate"),
        ],
        "function": lambda A1, A2, B1: not ((A1 or A2) and B1),
    },
    "sg13g2_buf_8": {
        "inputs": ("A",),
        "output": "X",
        "table": {(0,): 0, (1,): 1},
        "gates": {(0,): {"XP0": 0, "XP1": 1}, (1,): {"XP0": 1, "XP1": 0}},
        "arcs": [("X_A", "X", "A", {}, "", "", "positive_unate")],
        "function": lambda A: A,
    },
    "sg13g2_xnor2_1": {
        "inputs": ("A", "B"),
        "output": "Y",
        "table": {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1},
        # XP4 is gated by net1, the NAND of A and B
        "gates": {
            (0, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 0, "XP4": 1},
            (0, 1): {"XP0": 0, "XP1": 1, "XP2": 0, "XP3": 1, "XP4": 1},
            (1, 0): {"XP0": 1, "XP1": 0, "XP2": 1, "XP3": 0, "XP4": 1},
            (1, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 1, "XP4": 0},
        },
        "arcs": [
            ("Y_A_B0", "Y", "A", {"B": 0}, "!B", "(B == 1'b0)", "negative_unate"),
            ("Y_A_B1", "Y", "A", {"B": 1}, "B", "(B == 1'b1)", "positive_unate"),
            ("Y_B_A0", "Y", "B", {"A": 0}, "!A", "(A == 1'b0)", "negative_unate"),
            ("Y_B_A1", "Y", "B", {"A": 1}, "A", "(A == 1'b1)", "positive_unate"),
        ],
        "function": lambda A, B: A == B,
    },
    "sg13g2_mux2_1": {
        "inputs": ("A0", "A1", "S"),
        "output": "X",
        "table": {
            (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
            (1, 0, 0): 1, (1, 0, 1): 0, (1, 1, 0): 1, (1, 1, 1): 1,
        },
        # XP3 is gated by Sb, the inverse of S, and XP5 by net6, the inverse of X
        "gates": {
            (0, 0, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 1, "XP4": 0, "XP5": 1},
            (0, 0, 1): {"XP0": 1, "XP1": 1, "XP2": 0, "XP3": 0, "XP4": 0, "XP5": 1},
            (0, 1, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 1, "XP4": 1, "XP5": 1},
            (0, 1, 1): {"XP0": 1, "XP1": 1, "XP2": 0, "XP3": 0, "XP4": 1, "XP5": 0},
            (1, 0, 0): {"XP0": 0, "XP1": 0, "XP2": 1, "XP3": 1, "XP4": 0, "XP5": 0},
            (1, 0, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 0, "XP4": 0, "XP5": 1},
            (1, 1, 0): {"XP0": 0, "XP1": 0, "XP2": 1, "XP3": 1, "XP4": 1, "XP5": 0},
            (1, 1, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 0, "XP4": 1, "XP5": 0},
        },
        "arcs": [
            ("X_A0_A10_S0", "X", "A0", {"A1": 0, "S": 0}, "!A1&!S", "(A1 == 1'b0 && S == 1'b0)",
             "positive_unate"),
            ("X_A0_A11_S0", "X", "A0", {"A1": 1, "S": 0}, "A1&!S", "(A1 == 1'b1 && S == 1'b0)",
             "positive_unate"),
            ("X_A1_A00_S1", "X", "A1", {"A0": 0, "S": 1}, "!A0&S", "(A0 == 1'b0 && S == 1'b1)",
             "positive_unate"),
            ("X_A1_A01_S1", "X", "A1", {"A0": 1, "S": 1}, "A0&S", "(A0 == 1'b1 && S == 1'b1)",
             "positive_unate"),
            ("X_S_A00_A11", "X", "S", {"A0": 0, "A1": 1}, "!A0&A1", "(A0 == 1'b0 && A1 == 1'b1)",
             "positive_unate"),
            ("X_S_A01_A10", "X", "S", {"A0": 1, "A1": 0}, "A0&!A1", "(A0 == 1'b1 && A1 == 1'b0)",
             "negative_unate"),
        ],
        "function": lambda A0, A1, S: A1 if S else A0,
    },
    "sg13g2_a221oi_1": {
        "inputs": ("A1", "A2", "B1", "B2", "C1"),
        "output": "Y",
        "table": {
            (0, 0, 0, 0, 0): 1, (0, 0, 0, 0, 1): 0, (0, 0, 0, 1, 0): 1, (0, 0, 0, 1, 1): 0,
            (0, 0, 1, 0, 0): 1, (0, 0, 1, 0, 1): 0, (0, 0, 1, 1, 0): 0, (0, 0, 1, 1, 1): 0,
            (0, 1, 0, 0, 0): 1, (0, 1, 0, 0, 1): 0, (0, 1, 0, 1, 0): 1, (0, 1, 0, 1, 1): 0,
            (0, 1, 1, 0, 0): 1, (0, 1, 1, 0, 1): 0, (0, 1, 1, 1, 0): 0, (0, 1, 1, 1, 1): 0,
            (1, 0, 0, 0, 0): 1, (1, 0, 0, 0, 1): 0, (1, 0, 0, 1, 0): 1, (1, 0, 0, 1, 1): 0,
            (1, 0, 1, 0, 0): 1, (1, 0, 1, 0, 1): 0, (1, 0, 1, 1, 0): 0, (1, 0, 1, 1, 1): 0,
            (1, 1, 0, 0, 0): 0, (1, 1, 0, 0, 1): 0, (1, 1, 0, 1, 0): 0, (1, 1, 0, 1, 1): 0,
            (1, 1, 1, 0, 0): 0, (1, 1, 1, 0, 1): 0, (1, 1, 1, 1, 0): 0, (1, 1, 1, 1, 1): 0,
        },
        # Gates XP0 A1, XP1 B1, XP2 C1, XP3 A2, XP4 B2
        "gates": {
            (0, 0, 0, 0, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 0, "XP4": 0},
            (0, 0, 0, 0, 1): {"XP0": 0, "XP1": 0, "XP2": 1, "XP3": 0, "XP4": 0},
            (0, 0, 0, 1, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 0, "XP4": 1},
            (0, 0, 0, 1, 1): {"XP0": 0, "XP1": 0, "XP2": 1, "XP3": 0, "XP4": 1},
            (0, 0, 1, 0, 0): {"XP0": 0, "XP1": 1, "XP2": 0, "XP3": 0, "XP4": 0},
            (0, 0, 1, 0, 1): {"XP0": 0, "XP1": 1, "XP2": 1, "XP3": 0, "XP4": 0},
            (0, 0, 1, 1, 0): {"XP0": 0, "XP1": 1, "XP2": 0, "XP3": 0, "XP4": 1},
            (0, 0, 1, 1, 1): {"XP0": 0, "XP1": 1, "XP2": 1, "XP3": 0, "XP4": 1},
            (0, 1, 0, 0, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 1, "XP4": 0},
            (0, 1, 0, 0, 1): {"XP0": 0, "XP1": 0, "XP2": 1, "XP3": 1, "XP4": 0},
            (0, 1, 0, 1, 0): {"XP0": 0, "XP1": 0, "XP2": 0, "XP3": 1, "XP4": 1},
            (0, 1, 0, 1, 1): {"XP0": 0, "XP1": 0, "XP2": 1, "XP3": 1, "XP4": 1},
            (0, 1, 1, 0, 0): {"XP0": 0, "XP1": 1, "XP2": 0, "XP3": 1, "XP4": 0},
            (0, 1, 1, 0, 1): {"XP0": 0, "XP1": 1, "XP2": 1, "XP3": 1, "XP4": 0},
            (0, 1, 1, 1, 0): {"XP0": 0, "XP1": 1, "XP2": 0, "XP3": 1, "XP4": 1},
            (0, 1, 1, 1, 1): {"XP0": 0, "XP1": 1, "XP2": 1, "XP3": 1, "XP4": 1},
            (1, 0, 0, 0, 0): {"XP0": 1, "XP1": 0, "XP2": 0, "XP3": 0, "XP4": 0},
            (1, 0, 0, 0, 1): {"XP0": 1, "XP1": 0, "XP2": 1, "XP3": 0, "XP4": 0},
            (1, 0, 0, 1, 0): {"XP0": 1, "XP1": 0, "XP2": 0, "XP3": 0, "XP4": 1},
            (1, 0, 0, 1, 1): {"XP0": 1, "XP1": 0, "XP2": 1, "XP3": 0, "XP4": 1},
            (1, 0, 1, 0, 0): {"XP0": 1, "XP1": 1, "XP2": 0, "XP3": 0, "XP4": 0},
            (1, 0, 1, 0, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 0, "XP4": 0},
            (1, 0, 1, 1, 0): {"XP0": 1, "XP1": 1, "XP2": 0, "XP3": 0, "XP4": 1},
            (1, 0, 1, 1, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 0, "XP4": 1},
            (1, 1, 0, 0, 0): {"XP0": 1, "XP1": 0, "XP2": 0, "XP3": 1, "XP4": 0},
            (1, 1, 0, 0, 1): {"XP0": 1, "XP1": 0, "XP2": 1, "XP3": 1, "XP4": 0},
            (1, 1, 0, 1, 0): {"XP0": 1, "XP1": 0, "XP2": 0, "XP3": 1, "XP4": 1},
            (1, 1, 0, 1, 1): {"XP0": 1, "XP1": 0, "XP2": 1, "XP3": 1, "XP4": 1},
            (1, 1, 1, 0, 0): {"XP0": 1, "XP1": 1, "XP2": 0, "XP3": 1, "XP4": 0},
            (1, 1, 1, 0, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 1, "XP4": 0},
            (1, 1, 1, 1, 0): {"XP0": 1, "XP1": 1, "XP2": 0, "XP3": 1, "XP4": 1},
            (1, 1, 1, 1, 1): {"XP0": 1, "XP1": 1, "XP2": 1, "XP3": 1, "XP4": 1},
        },
        "arcs": [
            ("Y_A1_A21_B10_B20_C10", "Y", "A1", {"A2": 1, "B1": 0, "B2": 0, "C1": 0}, "A2&!B1&!B2&!C1",
             "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0)", "negative_unate"),
            ("Y_A1_A21_B10_B21_C10", "Y", "A1", {"A2": 1, "B1": 0, "B2": 1, "C1": 0}, "A2&!B1&B2&!C1",
             "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_A1_A21_B11_B20_C10", "Y", "A1", {"A2": 1, "B1": 1, "B2": 0, "C1": 0}, "A2&B1&!B2&!C1",
             "(A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && C1 == 1'b0)", "negative_unate"),
            ("Y_A2_A11_B10_B20_C10", "Y", "A2", {"A1": 1, "B1": 0, "B2": 0, "C1": 0}, "A1&!B1&!B2&!C1",
             "(A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0)", "negative_unate"),
            ("Y_A2_A11_B10_B21_C10", "Y", "A2", {"A1": 1, "B1": 0, "B2": 1, "C1": 0}, "A1&!B1&B2&!C1",
             "(A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_A2_A11_B11_B20_C10", "Y", "A2", {"A1": 1, "B1": 1, "B2": 0, "C1": 0}, "A1&B1&!B2&!C1",
             "(A1 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && C1 == 1'b0)", "negative_unate"),
            ("Y_B1_A10_A20_B21_C10", "Y", "B1", {"A1": 0, "A2": 0, "B2": 1, "C1": 0}, "!A1&!A2&B2&!C1",
             "(A1 == 1'b0 && A2 == 1'b0 && B2 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_B1_A10_A21_B21_C10", "Y", "B1", {"A1": 0, "A2": 1, "B2": 1, "C1": 0}, "!A1&A2&B2&!C1",
             "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_B1_A11_A20_B21_C10", "Y", "B1", {"A1": 1, "A2": 0, "B2": 1, "C1": 0}, "A1&!A2&B2&!C1",
             "(A1 == 1'b1 && A2 == 1'b0 && B2 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_B2_A10_A20_B11_C10", "Y", "B2", {"A1": 0, "A2": 0, "B1": 1, "C1": 0}, "!A1&!A2&B1&!C1",
             "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_B2_A10_A21_B11_C10", "Y", "B2", {"A1": 0, "A2": 1, "B1": 1, "C1": 0}, "!A1&A2&B1&!C1",
             "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_B2_A11_A20_B11_C10", "Y", "B2", {"A1": 1, "A2": 0, "B1": 1, "C1": 0}, "A1&!A2&B1&!C1",
             "(A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1 && C1 == 1'b0)", "negative_unate"),
            ("Y_C1_A10_A20_B10_B20", "Y", "C1", {"A1": 0, "A2": 0, "B1": 0, "B2": 0}, "!A1&!A2&!B1&!B2",
             "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0)", "negative_unate"),
            ("Y_C1_A10_A20_B10_B21", "Y", "C1", {"A1": 0, "A2": 0, "B1": 0, "B2": 1}, "!A1&!A2&!B1&B2",
             "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1)", "negative_unate"),
            ("Y_C1_A10_A20_B11_B20", "Y", "C1", {"A1": 0, "A2": 0, "B1": 1, "B2": 0}, "!A1&!A2&B1&!B2",
             "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1 && B2 == 1'b0)", "negative_unate"),
            ("Y_C1_A10_A21_B10_B20", "Y", "C1", {"A1": 0, "A2": 1, "B1": 0, "B2": 0}, "!A1&A2&!B1&!B2",
             "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0)", "negative_unate"),
            ("Y_C1_A10_A21_B10_B21", "Y", "C1", {"A1": 0, "A2": 1, "B1": 0, "B2": 1}, "!A1&A2&!B1&B2",
             "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)", "negative_unate"),
            ("Y_C1_A10_A21_B11_B20", "Y", "C1", {"A1": 0, "A2": 1, "B1": 1, "B2": 0}, "!A1&A2&B1&!B2",
             "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0)", "negative_unate"),
            ("Y_C1_A11_A20_B10_B20", "Y", "C1", {"A1": 1, "A2": 0, "B1": 0, "B2": 0}, "A1&!A2&!B1&!B2",
             "(A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0)", "negative_unate"),
            ("Y_C1_A11_A20_B10_B21", "Y", "C1", {"A1": 1, "A2": 0, "B1": 0, "B2": 1}, "A1&!A2&!B1&B2",
             "(A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1)", "negative_unate"),
            ("Y_C1_A11_A20_B11_B20", "Y", "C1", {"A1": 1, "A2": 0, "B1": 1, "B2": 0}, "A1&!A2&B1&!B2",
             "(A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1 && B2 == 1'b0)", "negative_unate"),
        ],
        "function": lambda A1, A2, B1, B2, C1: not ((A1 and A2) or (B1 and B2) or C1),
    },
}


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_states_from_the_dc_deck(kit, cache, tmp_path, cell):
    expected = EXPECTED[cell]
    text = stave.kit.subcircuit(kit, cell)
    subcircuit = parse_subcircuit(text)
    corner = stave.kit.corner("tt")
    job = states_job(subcircuit, shifted_netlist(text), corner, corner.models)
    entry = runner.run_job(job, kit, tmp_path / "run")
    states = parse_states(subcircuit, (entry / runner.LOG).read_text(), corner.vdd)

    assert states.inputs == expected["inputs"]
    assert states.output == expected["output"]
    assert states.table == expected["table"]
    assert states.gates == expected["gates"]
    found = [(a.id, a.pin, a.related_pin, a.side, a.when, a.sdf_cond, a.timing_sense) for a in arcs(states)]
    assert found == expected["arcs"]
    expression = function(states)
    for vector in itertools.product((0, 1), repeat=len(expected["inputs"])):
        assignment = dict(zip(expected["inputs"], vector))
        assert evaluate(expression, assignment) == int(expected["function"](*vector)), f"{expression} at {vector}"
    if cell == "sg13g2_inv_1":
        assert function(states) == "!A"


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_hand_tables_follow_the_hand_functions(cell):
    expected = EXPECTED[cell]
    vectors = list(itertools.product((0, 1), repeat=len(expected["inputs"])))
    assert list(expected["table"]) == vectors
    assert expected["table"] == {vector: int(bool(expected["function"](*vector))) for vector in vectors}


# ARCS AND FUNCTION ON SYNTHETIC TABLES

def synthetic(inputs, rule) -> States:
    table = {vector: int(bool(rule(*vector))) for vector in itertools.product((0, 1), repeat=len(inputs))}
    return States(tuple(inputs), "Y", table, {})


def test_mux_arcs_and_senses():
    mux = synthetic(["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0)
    found = sorted((arc.related_pin, tuple(arc.side.items()), arc.timing_sense) for arc in arcs(mux))
    assert found == [
        ("A0", (("A1", 0), ("S", 0)), "positive_unate"),
        ("A0", (("A1", 1), ("S", 0)), "positive_unate"),
        ("A1", (("A0", 0), ("S", 1)), "positive_unate"),
        ("A1", (("A0", 1), ("S", 1)), "positive_unate"),
        ("S", (("A0", 0), ("A1", 1)), "positive_unate"),
        ("S", (("A0", 1), ("A1", 0)), "negative_unate"),
    ]
    select = [arc for arc in arcs(mux) if arc.related_pin == "S" and arc.timing_sense == "negative_unate"][0]
    assert select.when == "A0&!A1"
    assert select.sdf_cond == "(A0 == 1'b1 && A1 == 1'b0)"


@pytest.mark.parametrize("inputs, rule", [
    (["A", "B"], lambda a, b: a and b),
    (["A", "B"], lambda a, b: a or b),
    (["A", "B"], lambda a, b: a != b),
    (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0),
    (["A1", "A2", "B1", "B2", "C1"], lambda a1, a2, b1, b2, c1: not ((a1 and a2) or (b1 and b2) or c1)),
], ids=["and", "or", "xor", "mux", "a221oi"])
def test_function_matches_every_vector(inputs, rule):
    states = synthetic(inputs, rule)
    expression = function(states)
    for vector, value in states.table.items():
        assert evaluate(expression, dict(zip(inputs, vector))) == value, f"{expression} at {vector}"


# DC LOG PARSING

NAND = """.subckt nand Y A B VDD VSS
XP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=130n
XN1 net1 B VSS VSS sg13_lv_nmos w=1.44u l=130n
XN0 Y A net1 VSS sg13_lv_nmos w=1.44u l=130n
.ends
"""

# Probes are Y, then the gate nets B and A in pMOS order
GOOD = ["1.2 0 0", "1.2 1.2 0", "1.2 0 1.2", "0 1.2 1.2"]


def log(lines) -> str:
    return "".join(f"STAVE vector {index} {values}\n" for index, values in enumerate(lines))


def test_nand_log_parses():
    states = parse_states(parse_subcircuit(NAND), log(GOOD), VDD)
    assert states.table == {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert states.gates[(0, 1)] == {"XP1": 1, "XP0": 0}


def test_mid_rail_node_is_an_error_naming_the_net():
    lines = GOOD[:1] + ["1.2 0.6 0"] + GOOD[2:]
    with pytest.raises(StateError, match=r"net B sits at 0\.600 V under A=0 B=1"):
        parse_states(parse_subcircuit(NAND), log(lines), VDD)


@pytest.mark.parametrize("output, accepted", [
    ("0.1199", True), ("0.1201", False), ("-0.1199", True), ("-0.1201", False),
    ("1.0801", True), ("1.0799", False), ("1.3199", True), ("1.3201", False),
])
def test_rail_band_edges(output, accepted):
    lines = GOOD[:3] + [f"{output} 1.2 1.2"]
    if accepted:
        parse_states(parse_subcircuit(NAND), log(lines), VDD)
    else:
        with pytest.raises(StateError, match="net Y"):
            parse_states(parse_subcircuit(NAND), log(lines), VDD)


@pytest.mark.parametrize("text", [
    log(GOOD[:3]),
    log(GOOD[:2]) + "STAVE vector 3 0 1.2 1.2\n",
    log(GOOD[:3] + ["0 1.2"]),
    log(GOOD[:3] + ["0 1.2 1.2e"]),
    log(GOOD[:3] + ["0 1.2 garbled"]),
    log(GOOD[:3] + ["0 nan 1.2"]),
    "",
], ids=["last missing", "one missing", "short line", "cut number", "word", "nan", "empty"])
def test_broken_log_is_refused(text):
    with pytest.raises(StateError):
        parse_states(parse_subcircuit(NAND), text, VDD)
