* ----------------------------------------------------------------------------
* nodeset.inc  working-point hints for decks that start from an operating point
* ----------------------------------------------------------------------------
* Typical-corner node voltages at 1.8 V. The beta-multiplier also has a zero
* state; these hints keep the operating point off it at every corner.

.nodeset v(xtop.vbpp)=1.2 v(xtop.vbpc)=1.2 v(xtop.vbnp)=0.45 v(xtop.vcd)=0.65
