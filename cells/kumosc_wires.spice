* wire loads between the blocks, for the benches that simulate each block's own extraction
*
* Each value is the drawn top level's extracted capacitance on that net less the blocks' own
* extractions of it (layout/kumosc.py, signoff extract of the top and of each block), rounded
* up to the next femtofarad. The drawn top itself is judged in its own configuration.

* bias lines
CWVG VG VSS 32f
CWVGC VGC VSS 32f
CWCAS IB_CAS VSS 30f

* mirror to ring and restorer
CWRS RANGE_S VSS 16f
CWVR VRING VSS 17f
CWIL ILIM VSS 23f

* ring to restorer, and the output
CWTAP TAP VSS 3f
CWTAPB TAPB VSS 6f
CWCLK CLK VSS 2f
