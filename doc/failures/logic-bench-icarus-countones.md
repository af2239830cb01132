# Icarus miscounts $countones of an expression

**Tried:** the logic bench counted the Gray register's changed bits with `$countones(g ^ g_prev)`.
**Seen:** Icarus Verilog 13 returned 9, 3, 4 for a change of one bit; every edge failed.
**Cause:** Icarus 13 evaluates `$countones` of an expression wrongly (it reads a named vector right).
**Fix:** the bench counts bits with its own function `ones()`; the RTL does not use `$countones`.
