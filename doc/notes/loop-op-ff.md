# Loop: operating point at ff with the extracted ring

With the extracted ring in place, the free-running deck of the loop bench at ff no longer found its operating point
by Newton iteration or gmin stepping. ngspice went on to source stepping, which printed "singular matrix: check node
xtop.xlock.vgf" and failed, and then reached the operating point by its transient method, after which the run was
normal. The log check in model/spice.py counted every "singular matrix" line as a failed run, so the loop bench gave
no figures at ff. The node is the lock window's ramp-gate filter, which hangs on the high-impedance servo output
while the sources are stepped up from zero.

Skipping source stepping (`srcsteps=0`) was tried first. The transient operating point then started from a
different state and ran for over 10 CPU minutes without finishing, so that change was dropped. The log check now
forgives a singular matrix met while stepping towards the operating point once a later method reports success
(a stepping or the transient operating point completes), and still fails a run on any singular matrix after that,
on any error and on a time step too small (tests/test_spice.py, class Trouble).
