# Fault r1_no_transfer: result by hand

The patch applied to a copy of the logic as committed with the twelve-leg PROP word, run on the
model at tt with that corner's records (the drawn ring's oscillator table, the detector, the
ten-leg DCR record with legs 10 and 11 at leg 9's ratio, the ring's measured noise):

    python3 model/run.py --osc osc.json --det det.json --dcr dcr.json --corner tt \
        --scenarios lock --n 10,16 --rtl <patched copy>/rtl

| N | lock µs (8 seeds, worst) | relock µs, no drift | relock µs, ±2 % drift |
|---|---|---|---|
| 10 | 36.62 (one seed; the other seven 8.08 to 8.10) | 1.74 to 1.78 | none within 40 µs (16 of 16) |
| 16 | 9.42 | 1.72 to 1.80 | 31.6 to 37.4 (7 runs), none (9 runs) |

The same runs without the patch: lock 9.42 µs worst, relock 1.84 µs worst. With the patch the
`lock` row (≤ 12 µs) misses at N = 10 and the `relock` row (≤ 2 µs) misses at both N: the search's
preset lands the integrator close enough for most cold locks, but a standby drift is left to the
integral path alone.
