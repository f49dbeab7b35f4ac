# Loop: divider state at the start of the runs

The settling run sets its reference 2 ns ahead of the first feedback edge that the free run predicts. With the
extracted ring, the loop bench at tt measured a first phase error of -33.5 ps instead of about -2 ns, and the model
comparison, which is scaled by that first error, came out at 87.9 % against its limit of 20 %. The free run had
counted 30 output edges before its first feedback edge and the settling run 28. The divider's power-up state is
whatever the operating point finds, and the same settling deck cut to 80 ns counted 30 again, so the state moved
with details as small as the length of the run.

Every loop run now presets the counter to 15 (its four stored bits, held inverted) and the prescaler's flip-flops
low in its .ic line. The free run and the settling run cut to 80 ns then both count 28 edges before the first
feedback edge, 28.14 ns and 28.08 ns (tt), the difference being the small frequency error that the preset corrects.
