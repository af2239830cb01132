# The model bench imported itself

**Tried:** `benches/model.py` importing the model's modules as the package `model` (folder `model/`).
**Seen:** "cannot import name 'budget' from partially initialized module 'model'".
**Cause:** `model/` had no `__init__.py`, so Python took it as a namespace package, and a plain module of the
same name on the path (`benches/model.py`, the bench itself) won over it.
**Fix:** `model/__init__.py` makes the folder a regular package, and the bench puts the project's root first
on its path.
