# Window: hold driver

The first hold driver was a five-transistor buffer from vmid, fed back from vc. At tt it left vc
22 mV below vmid while sourcing 14 uA, so about 1.6 kOhm in series with R2, and about 100 mV low
in the first 0.2 us. We replaced it by a switched 0.75 + 0.75 kOhm divider with a second switch in
series towards vc. With rail switches sized 4:1 the divider missed vmid by 9.7 mV at ff, because the
pfet switch is relatively weaker when cold. Sizing them 5:1 and wider brings the final error to at most
2.7 mV at the three sign-off corners (3.9 mV with ff devices at 125 C and 1.71 V).
