* ------------------------------------------------------------------
* comp_stage.spice : development names for the compensation leaves
* ------------------------------------------------------------------

* The development decks keep their names, but every device is the
* product's own leaf (xschem/comp_stage.sch, xschem/comp_bias.sch), so
* a deck can never drift from the circuit that is signed off. Sizes are
* changed in the leaves, not here.
.subckt comp_bias_dev vdd bias_comp vss
xleaf vdd bias_comp vss comp_bias
.ends comp_bias_dev

.subckt comp_stage_dev in out vdd bias_comp vss
xleaf in out vdd bias_comp vss comp_stage
.ends comp_stage_dev
