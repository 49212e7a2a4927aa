* estimated wire loads of the schematic, dropped net by net as blocks are drawn
*
* We take 0.1 fF/um for Metal1 to Metal3 over substrate with fringe, and the routing
* lengths of a first floorplan: the ring and restorer in a row next to the mirror (about
* 60 um for each link), and about 25 um for each ring node between two adjacent stages and
* to its node capacitor. VG and VGC run along the mirror's unit rows, which are drawn, so
* their wire is in the mirror's extracted netlist.

* between blocks
CWCAS IB_CAS VSS 6f
CWRS RANGE_S VSS 10f
CWVR VRING VSS 8f
CWIL ILIM VSS 6f
CWTAP TAP VSS 6f
CWTAPB TAPB VSS 6f
CWCLK CLK VSS 4f

