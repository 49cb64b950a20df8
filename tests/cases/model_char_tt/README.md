# Characterisation output at tt

Generated, not written by hand: the output of the model bench's block decks
(`model/char_*.spice`, run by `model/bench.py` through `signoff sim
signoff/alnor.toml model --corner tt`) on the schematic. The logs keep only
the lines the decks echo as `name = value`; the `.txt` files are the decks'
sweeps as ngspice wrote them. `tests/test_model.py` extracts the model's
parameters from them.
