# Logic: band search never started when the logic was enabled

The first cut decided whether a CTRL write starts a band search in the same cycle that it stored the
enable bit. The sequencer still saw enable low in that cycle, so its disabled branch won and the search
request was lost. A cold start then sat with en high, pen low and hold low, and the model's oscillator
ran free at the middle code. We now register the request and pass it on one cycle later, once enable is
set. The cold-start cases of the logic bench check that hold rises on the cycle after the write.
