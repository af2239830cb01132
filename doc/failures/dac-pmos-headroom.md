# DAC: PMOS current cells straight into the load run out of headroom

**Tried.** 31 PMOS unit sources (and a 31-unit offset source) steered into R_L to vss, R_L chosen so that
vctl = I·R_L runs 0.30 to 0.60 V, the RC poles after it.

**Seen.** An ASAP7 lvt PMOS at 0.5–2 µA/fin loses 12–17 % of its current between 0.2 V and 0.1 V across it, and
20–35 % at 65 mV (ss: 0.665 V supply, vctl 0.60 V). Longer channels do not help (output conductance stays
near 0.33/V from 42 to 336 nm). The top codes' steps shrink to about half a code: DNL near −0.5 at typical,
worse at ss, and vctl follows vdd through the cells' output conductance.

**Cause.** A current source that must deliver into 0.60 V from a 0.665 V supply has 65 mV to work with.

**Fix.** The cells feed a low node x (0.10–0.20 V; 0.45 V or more across the cascoded source) and a
non-inverting amplifier of gain 3 (ideal resistor ratio) lifts it to 0.30–0.60 V. Its output device may go into
triode at the top: the loop still holds the law.
