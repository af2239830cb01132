# The transistor loop's first trial had not settled in its window

**Tried:** a shortened trial of the loop bench at typical (12 cycles to settle, 10 held, a copy outside the
repository; the bench itself settles 20 and holds 40).
**Seen:** locked = 0. The ring's Nth edge started 90 ps early against the reference (the alignment from pass
1 was 100 ps off in pass 2), swung to 55 ps late, and walked back to 3 ps by cycle 22 under the acquisition
gains; vctl carried about 5 mV of the ring's kickback.
**Cause:** the DAC shows round(preload) = 17 in reset and the preload's mean (16.54) after it, so its poles
move half a code (about 16 ps of error a cycle at 0.81 % a code) just as the loop starts; the pass-1
alignment does not carry over exactly to pass 2.
**Fix (to do):** preset at a code the DAC can show (or preset the poles at the preload's mean), find the
pass-1/pass-2 offset (the mux's hand-back latch sees the reference leg), and more capacitance on vctl.
