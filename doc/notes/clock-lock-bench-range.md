# Lock bench: each side's range from three locked phases

The lock bench first took the range from the phases at +1.05 % and -1.05 % alone, as
offset / sin(pi dphi) with dphi their difference. That formula assumes the lock window is centred on
the measured f0. When it is not, the two sides differ and the formula returns neither of them: for a
window 0.3 % off centre with a true 1.2 % smaller side (half width 1.5 %) it gives 1.43 %.

## Per-side shift from the zero-offset phase

We then tried each side on its own, range = offset / sin(2 pi dphi) with dphi the shift from the
phase of a trial at zero offset. This is exact only for a centred window. In the same off-centre case
the zero-offset trial already sits at sin(psi) = 0.2, and the two sides read 1.32 and 1.58 % (Adler
phases worked by hand, and the synthetic case of tests/test_measure_lock.py), so the smaller side
still reads 10 % high.

## Fit of the three phases

Adler's relation for each trial is sin(psi) = (x - c) / R, with x the data offset, R the half width
and c the window's centre against f0, while the measured phase is psi plus an unknown origin. Three
trials (0, +a, -a) give three equations for R, c and the origin, and they are solved in closed form
(measure/lock.py, side_ranges_pct). The side above f0 is R + c and the side below R - c. With c = 0
the result is the per-side formula above. Of the two origins that solve the equations, the one that
puts every trial on the stable branch of Adler's equation (cos psi > 0) is taken.

The synthetic cases of tests/test_measure_lock.py integrate Adler's equation and refer the ring to
pulses with a fixed delay and 0.05 UI of dispersion. They give 1.2 and 1.8 % for the off-centre case
above, both orders of unequal sides, and the true range for a centred window, each within 2 %.

The phases are referred to pulse_p's rising edges (the circular mean of the pulses on the UI grid is
subtracted from the ring's), so the data-to-pulse delay, which changes with the corner and the data
rate, does not enter the shift.
