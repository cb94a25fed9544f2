* ----------------------------------------------------------------------------
* wire_loads.spice    estimated wire loads of the schematic blocks
* ----------------------------------------------------------------------------

* These loads stand in for the wiring of the blocks that are not drawn.
* The drawn core is simulated with its extracted wiring instead.

* ----------------------------------------------------------------------------
* Top level
* ----------------------------------------------------------------------------

.subckt wire_loads_top vss iin iout s ca cb nb nc pb pc

cwiin   iin   vss  20f   ; pin to the input diode
cwiout  iout  vss  20f   ; output copy to the pin
cws     s     vss  8f    ; short, S must stay under 20 fF to vss
cwca    ca    vss  15f   ; output mirror to the core edge
cwcb    cb    vss  15f   ; output mirror to the core edge
cwnb    nb    vss  30f   ; bias line across the block
cwnc    nc    vss  30f   ; bias line across the block
cwpb    pb    vss  30f   ; bias line across the block
cwpc    pc    vss  30f   ; bias line across the block

.ends wire_loads_top
