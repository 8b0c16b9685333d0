# NBTI time exponent from the Torino Table 3

STAVE ages a pMOS by dVt = K (delta t)^n with n = 1/6, the value that "Characterizing the Activity Factor in NBTI Aging Models for Embedded Cores" (Politecnico di Torino, GLSVLSI 2015) uses in its Section 2.1. Its Table 3 gives the maximum frequency of the paper's core over years 0 to 10 with one static probability forced on every signal. We fit n to that table to see how well the core's ageing follows t^(1/6). The model keeps n = 1/6 whatever the fit gives, and no test or check gates on these values.

## What we fit

- For each probability column we take the relative delay growth g(t) = f(0) / f(t) - 1 and fit g(t) = A t^n over years 1 to 10 with `scipy.optimize.least_squares`. The residuals are relative to g, n is held between 0 and 1, A is positive, and the fit starts at n = 1/6.
- A pooled fit shares one n between all five columns and gives each column its own A.
- The largest residual is the signed (A t^n - g) / g at the point where its magnitude is largest, so a negative value means that the curve lies below the table.

We fit the delay growth rather than the frequency loss 1 - f(t) / f(0). The critical path delay is the reciprocal of the maximum frequency, and for small shifts its growth is proportional to dVt, so g carries the t^n of the threshold shift directly. The frequency loss equals g / (1 + g). It flattens as g grows and would pull the fitted n down at the later years.

## Results

| Probability | A | n | Largest residual | A in the pooled fit |
|---|---|---|---|---|
| 0.0 | 0.11356 | 0.48313 | -4.65% | 0.12179 |
| 0.2 | 0.10511 | 0.47083 | -6.05% | 0.11073 |
| 0.4 | 0.09663 | 0.44954 | -7.02% | 0.09865 |
| 0.6 | 0.08762 | 0.41364 | -6.83% | 0.08471 |
| 0.8 | 0.07836 | 0.34854 | -5.28% | 0.06835 |

The pooled fit gives n = 0.43577 with a largest residual of -16.16% over 50 points. No n lies on its bound.

## What they say against n = 1/6

- Every column gives an n between 0.35 and 0.48, two to three times the model's 1/6. The core's delay keeps growing much faster after the first year than t^(1/6) would allow.
- The fitted n falls as the probability rises, from 0.48 at probability 0.0 to 0.35 at 0.8. One shared n therefore fits the columns poorly, and the pooled residual is more than twice the worst residual of any column on its own.
- Even a free n leaves residuals of 4.7 to 7.0% per column, and the plot shows the reason. The year 1 point lies above every fitted curve, so the table does not follow a single power law from year 1 to year 10.
- The delay growth is not small. At probability 0.0 it reaches 35% at year 10. Under the alpha-power law the delay grows faster than linearly with dVt, so an n fitted to g is an upper estimate of the n of dVt. We have not measured how large this effect is for the paper's core, and the paper does not say how its aging-characterized library maps time to delay.

We read this as a sign that the paper's core-level figures do not pin down the device exponent, and not as grounds to change n. STAVE keeps n = 1/6 from the paper's Section 2.1.

## The run

The figures come from the committed fixture `tests/fixtures/torino-table3.csv`, a copy of the table made by the command in `tests/fixtures/README.md`.

| Item | Value |
|---|---|
| Command | `stave study exponent tests/fixtures/torino-table3.csv --plot build/plots/torino_exponent.png` |
| Commit | 7f4695e |
| Date | 2026-12-20 |
| Plot | `build/plots/torino_exponent.png`, g(t) in percent against years on log axes with each column's curve, not committed |
