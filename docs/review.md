# SECAL review table

Each finding of the design review of the plan (R1 to R12) and each case of the second review of
the plan, with the test or run that covers it, its result, and for what is not built yet the issue
that will carry it. "Stand-in" is the behavioural loop of `tests/rtl/tb_loop.sv`; "model" is the
real-number model of `model/` around the real RTL; "transistor loop" is `benches/secal.py loop`.

## First review (R1 to R12)

| finding | test or run | result | state |
|---|---|---|---|
@R_ROWS@

## Second review of the plan (cases 1 to 4)

The cases were found by reading the plan; each held for the plan as written.

| case | what held | test or run | result | state |
|---|---|---|---|---|
@C_ROWS@
