TOTAL_SHARE = 0.05
TOTAL_FLOOR = 2e-12
SHIFT_SHARE = 0.10
SHIFT_FLOOR = 0.5e-12


def total_bound(simulated: float) -> float:
    return max(TOTAL_SHARE * abs(simulated), TOTAL_FLOOR)


def shift_bound(simulated_shift: float) -> float:
    return max(SHIFT_SHARE * abs(simulated_shift), SHIFT_FLOOR)
