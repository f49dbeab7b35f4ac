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
