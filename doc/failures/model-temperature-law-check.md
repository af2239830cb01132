# The model's temperature check read the wrong case, then stopped

**Tried:** the ring's frequency at the corner's own temperature (25 C at typical), as a check of the model's
temperature law (a line between the 0 and 100 C fits), as a third case of the deck that measures vfix's
sensitivity.
**Seen:** first a 0.55 % error of the line at 25 C; then, with that case and a 50 C case moved to the front of
the same deck, "no such device or model name vfix".
**Cause:** that deck drives vfix from a source and steps it 5 mV either side; the third case ran at the last
step (vfix + 5 mV), not at the bias cell's level, so the 0.55 % was mostly vfix. With the bias-cell case
first, the deck had no vfix source for the later steps to alter.
**Fix:** two decks side by side: the temperature cases with the bias cell live (50 C, and the corner's own
temperature between 0 and 100 C), the vfix cases from a source. The ring's law at 50 C lies 0.54 to 0.69 %
below the line at every corner, so the model's law bows by that (measured) amount; at 25 C it then lies
within 0.014 % of the run (typical, N = 12, 16 and 18).
