* ----------------------------------------------------------------------------
* bypass.spice  device bypass of the whole-macro decks
* ----------------------------------------------------------------------------

* bypass skips a device whose terminals have not moved since its last
* evaluation, the idle cells of the array among them; it cut the processor
* time of a copy of the march deck by a fifth, with every cell as without it
* (design review, section 2.9). The low-VDDL and power-down current decks
* do not include it.
.option bypass=1
