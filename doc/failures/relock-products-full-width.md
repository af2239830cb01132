# The table scaling's products at the divider's full width came too late for the relock case

**Tried:** the relock's table scaling (three products a step) done in the searches' divider as shift and add,
each product over the divider's 32 numerator bits.
**Seen:** RTL bench: the table known answers unchanged (steps 8.967 and 6.271 codes), but the table reached
the drift 198 cycles later than with parallel products (1,611 cycles to the table against 1,413), and the
relock case "ring 8 % fast" read up_ok 0 at its check 200 cycles after the lock.
**Cause:** every multiplier here is 11 or 25 bits wide; 32 cycles a product spent 3 x 32 cycles a step.
**Fix:** the divider's product takes the multiplier's width (mbits: 11, 11 and 25 cycles), the product read
at its fixed offset: 100 cycles more than the parallel products (1,513 to the table).
