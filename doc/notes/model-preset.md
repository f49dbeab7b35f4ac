# Model: a preset that started with the PFD busy

The first ratio-step runs did not start in lock. When the model was preset, the PFD still held up from the reference
edges it had seen with the oscillator stopped, and an fb edge scheduled in the previous case could still arrive. The
pump then drove up for most of the first cycle, and the loop was 20 to 40 mV off its lock point when the step came.
The preset now clears up, dn and slip, and the runs stop the oscillator for two reference cycles before each preset,
so no edge of an earlier case is still on its way.
