* ==============================================================================
* edge_detector.sp   ring gate from data edges
* ==============================================================================

.subckt edge_detector din ddin osc_en done gate gate_b vdd vss
Xdetect  din ddin osc_en done gate gate_b vdd vss  edge_xnor
.ends edge_detector
