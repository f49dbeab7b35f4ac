# Loop bench: the oscillator deck needs the bias cell

Once vtoi took its tail current from the bias cell, the loop bench's oscillator deck left vtoi's ibias open, the
ring did not run and the band search failed on its first measure. The deck now holds the bias cell with a stand-in
for the lock window's diode on ibn, as the vco bench does, and raises en with a real edge at 0.5 ns. The bias and
the ring then take 16 to 43 ns to start at tt (longer at larger codes), so the period is measured over ten cycles
after 45 ns.
