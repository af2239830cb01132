# The model's one-shot: no digital one-shot in this ngspice

**Tried:** the DAC's fast-settle one-shot in the model as XSPICE's digital `d_oneshot`.
**Seen:** "MIF-ERROR - unable to find definition of model" for every form of its model card.
**Cause:** this ngspice's code-model libraries carry the analog `oneshot` (analog.cm), not a digital one.
**Fix:** the logic's fast line goes through a dac_bridge into the analog `oneshot` (its width the fitted one,
every delay set), whose output closes the switches across both RC resistors.
