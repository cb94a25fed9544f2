* ----------------------------------------------------------------------------
* wire_loads.spice    estimated wire loads of the schematic blocks
* ----------------------------------------------------------------------------

* These loads stand in for wiring until a block is drawn. The drawn core
* replaces its own include, and the top-level loads stay.

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

.subckt wire_loads_core vss ca cb va itune ref

cwca   ca   vss  60f    ; array bus, 44 units around the centroid
cwcb   cb   vss  60f    ; array bus, 44 units around the centroid
cwva   va   vss  10f    ; gate line to four steering pairs
cwvb   itune  vss  10f    ; gate line to four steering pairs
cwref  ref  vss  10f    ; gate line to two reference followers

.ends wire_loads_core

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
