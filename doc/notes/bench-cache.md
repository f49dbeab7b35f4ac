# Benches that shared characterisation decks

The model, noise and loop benches each fit the model at their corner from the same characterisation decks. To save
CPU, `fit.run_decks` filed every deck's records in a folder shared by the whole sign-off (`GORSET_CACHE`), keyed by
a hash of the deck, the cells it calls and ngspice's version, and a bench that found its key there copied the
records instead of running the deck. In the clean-clone CI run of 72216e1 the loop bench ran none of its 11 decks
at any corner, and the noise bench took 3 of its 11 from the model bench. A planted fault's copy of the project
took every deck that does not call the patched cell from the unpatched run: for the pump slice's R1 fault, the
oscillator, slip, divider, window, filter and leg decks.

That broke the rule that benches share no results. A bench's figures depended on which bench happened to reach a
deck first, and a fault's rows did not stand on the fault's own simulations, so a fault that reached a cell through
a path the key did not follow would have gone unseen.

## Fix

The cache is gone (`spice.DeckCache` with its keys, `GORSET_CACHE` in `.ci/run` and the Makefile, and its tests).
`fit.run_decks` runs every deck it is given, three at a time as before, and prints the CPU of each
(`cpu_fit_NAME_s`) and their sum (`fit_cpu_s`). The figure `fit_reused_decks` no longer exists.

Each bench now pays for its own decks. Against the clean-clone CI run of 72216e1, the loop bench runs its 11 decks
at each corner (about 64 % of the model bench's characterisation, since it skips the tables at -40 and 125 C), the
noise bench runs the 3 it used to take, and the pump slice fault's copy of the model bench runs the oscillator,
slip, divider, window, filter and leg decks at each corner again.

## What the noise and loop benches read

Both call the characterisation at their own temperature only. We ran `fit.characterise` on the records of a model
bench run at tt with each deck's records taken away in turn, and every one of the 11 decks was read. Each of them
also gives at least one scalar that the SystemVerilog model requires (the oscillator table and `kv_hz_per_v`, the
slip thresholds and hold, the divider delay, R1 of each pump slice, the hold path, taps and comparator offset, C1
and the parked units, the filter legs, the pump's charge at N = 10 and 20, and the reset overlap, ripple and
deposit charges), so none can go. The noise bench runs the model's sweep over every code that locks, so it reads
the whole oscillator table. The loop bench only runs the model at its own code, and the model interpolates
between the two table codes either side of it: a table cut to codes 16 and 32 gave the same step response, deposit
peak and oscillator gain as the whole table at tt (code 28, records of the same run). A characterisation that
takes the loop's code could cut the oscillator deck from about 1225 ns of simulated time to about 330 ns, roughly
80 of its 115 s of CPU at tt. That is estimated from the deck's schedule and was not run.

To pay for the rest, the lockwin bench's crossed rows run in CI only at the two crossings where the threshold left
its limit while the bias current still set it (ss at -40 C, and ff at 125 C and 1.71 V), instead of at all twelve
crossings of temperature and supply. That takes off ten lockwin runs of 88 to 115 s of CPU each, and
`make crossings` runs the other crossings.
