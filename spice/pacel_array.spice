* pacel_array: the unit-cell array, 11 segment-A elements of one unit and 11 segment-B elements of
* six units (PACEL architecture, Analog blocks). Every unit is its own pacel_unit instance (77 in
* all), so each draws its own mismatch. Element A_i steers 5 uA to IP when SWPA_i is high (SWNA_i
* low), to IN for the reverse; B_i steers 30 uA from SWPB_i/SWNB_i. With D+7 units on IP:
* I_P - I_N = 5 uA * (2D - 63).
* Unit names: xa<i> for A_i, xb<i>_<k> for unit k (0..5) of B_i. The drawn array
* (layout/pacel_array.tcl) is extracted into every bench, so its wiring comes from the layout and
* this netlist carries no wire loads; it is also the array's LVS schematic.

.subckt pacel_array VSSA VBN VBC
+ SWPA0 SWPA1 SWPA2 SWPA3 SWPA4 SWPA5 SWPA6 SWPA7 SWPA8 SWPA9 SWPA10
+ SWNA0 SWNA1 SWNA2 SWNA3 SWNA4 SWNA5 SWNA6 SWNA7 SWNA8 SWNA9 SWNA10
+ SWPB0 SWPB1 SWPB2 SWPB3 SWPB4 SWPB5 SWPB6 SWPB7 SWPB8 SWPB9 SWPB10
+ SWNB0 SWNB1 SWNB2 SWNB3 SWNB4 SWNB5 SWNB6 SWNB7 SWNB8 SWNB9 SWNB10
+ IP IN

* segment A: one unit an element
xa0 VSSA VBN VBC SWPA0 SWNA0 IP IN pacel_unit
xa1 VSSA VBN VBC SWPA1 SWNA1 IP IN pacel_unit
xa2 VSSA VBN VBC SWPA2 SWNA2 IP IN pacel_unit
xa3 VSSA VBN VBC SWPA3 SWNA3 IP IN pacel_unit
xa4 VSSA VBN VBC SWPA4 SWNA4 IP IN pacel_unit
xa5 VSSA VBN VBC SWPA5 SWNA5 IP IN pacel_unit
xa6 VSSA VBN VBC SWPA6 SWNA6 IP IN pacel_unit
xa7 VSSA VBN VBC SWPA7 SWNA7 IP IN pacel_unit
xa8 VSSA VBN VBC SWPA8 SWNA8 IP IN pacel_unit
xa9 VSSA VBN VBC SWPA9 SWNA9 IP IN pacel_unit
xa10 VSSA VBN VBC SWPA10 SWNA10 IP IN pacel_unit

* segment B: six units an element, sharing the element's switch gates
xb0_0 VSSA VBN VBC SWPB0 SWNB0 IP IN pacel_unit
xb0_1 VSSA VBN VBC SWPB0 SWNB0 IP IN pacel_unit
xb0_2 VSSA VBN VBC SWPB0 SWNB0 IP IN pacel_unit
xb0_3 VSSA VBN VBC SWPB0 SWNB0 IP IN pacel_unit
xb0_4 VSSA VBN VBC SWPB0 SWNB0 IP IN pacel_unit
xb0_5 VSSA VBN VBC SWPB0 SWNB0 IP IN pacel_unit
xb1_0 VSSA VBN VBC SWPB1 SWNB1 IP IN pacel_unit
xb1_1 VSSA VBN VBC SWPB1 SWNB1 IP IN pacel_unit
xb1_2 VSSA VBN VBC SWPB1 SWNB1 IP IN pacel_unit
xb1_3 VSSA VBN VBC SWPB1 SWNB1 IP IN pacel_unit
xb1_4 VSSA VBN VBC SWPB1 SWNB1 IP IN pacel_unit
xb1_5 VSSA VBN VBC SWPB1 SWNB1 IP IN pacel_unit
xb2_0 VSSA VBN VBC SWPB2 SWNB2 IP IN pacel_unit
xb2_1 VSSA VBN VBC SWPB2 SWNB2 IP IN pacel_unit
xb2_2 VSSA VBN VBC SWPB2 SWNB2 IP IN pacel_unit
xb2_3 VSSA VBN VBC SWPB2 SWNB2 IP IN pacel_unit
xb2_4 VSSA VBN VBC SWPB2 SWNB2 IP IN pacel_unit
xb2_5 VSSA VBN VBC SWPB2 SWNB2 IP IN pacel_unit
xb3_0 VSSA VBN VBC SWPB3 SWNB3 IP IN pacel_unit
xb3_1 VSSA VBN VBC SWPB3 SWNB3 IP IN pacel_unit
xb3_2 VSSA VBN VBC SWPB3 SWNB3 IP IN pacel_unit
xb3_3 VSSA VBN VBC SWPB3 SWNB3 IP IN pacel_unit
xb3_4 VSSA VBN VBC SWPB3 SWNB3 IP IN pacel_unit
xb3_5 VSSA VBN VBC SWPB3 SWNB3 IP IN pacel_unit
xb4_0 VSSA VBN VBC SWPB4 SWNB4 IP IN pacel_unit
xb4_1 VSSA VBN VBC SWPB4 SWNB4 IP IN pacel_unit
xb4_2 VSSA VBN VBC SWPB4 SWNB4 IP IN pacel_unit
xb4_3 VSSA VBN VBC SWPB4 SWNB4 IP IN pacel_unit
xb4_4 VSSA VBN VBC SWPB4 SWNB4 IP IN pacel_unit
xb4_5 VSSA VBN VBC SWPB4 SWNB4 IP IN pacel_unit
xb5_0 VSSA VBN VBC SWPB5 SWNB5 IP IN pacel_unit
xb5_1 VSSA VBN VBC SWPB5 SWNB5 IP IN pacel_unit
xb5_2 VSSA VBN VBC SWPB5 SWNB5 IP IN pacel_unit
xb5_3 VSSA VBN VBC SWPB5 SWNB5 IP IN pacel_unit
xb5_4 VSSA VBN VBC SWPB5 SWNB5 IP IN pacel_unit
xb5_5 VSSA VBN VBC SWPB5 SWNB5 IP IN pacel_unit
xb6_0 VSSA VBN VBC SWPB6 SWNB6 IP IN pacel_unit
xb6_1 VSSA VBN VBC SWPB6 SWNB6 IP IN pacel_unit
xb6_2 VSSA VBN VBC SWPB6 SWNB6 IP IN pacel_unit
xb6_3 VSSA VBN VBC SWPB6 SWNB6 IP IN pacel_unit
xb6_4 VSSA VBN VBC SWPB6 SWNB6 IP IN pacel_unit
xb6_5 VSSA VBN VBC SWPB6 SWNB6 IP IN pacel_unit
xb7_0 VSSA VBN VBC SWPB7 SWNB7 IP IN pacel_unit
xb7_1 VSSA VBN VBC SWPB7 SWNB7 IP IN pacel_unit
xb7_2 VSSA VBN VBC SWPB7 SWNB7 IP IN pacel_unit
xb7_3 VSSA VBN VBC SWPB7 SWNB7 IP IN pacel_unit
xb7_4 VSSA VBN VBC SWPB7 SWNB7 IP IN pacel_unit
xb7_5 VSSA VBN VBC SWPB7 SWNB7 IP IN pacel_unit
xb8_0 VSSA VBN VBC SWPB8 SWNB8 IP IN pacel_unit
xb8_1 VSSA VBN VBC SWPB8 SWNB8 IP IN pacel_unit
xb8_2 VSSA VBN VBC SWPB8 SWNB8 IP IN pacel_unit
xb8_3 VSSA VBN VBC SWPB8 SWNB8 IP IN pacel_unit
xb8_4 VSSA VBN VBC SWPB8 SWNB8 IP IN pacel_unit
xb8_5 VSSA VBN VBC SWPB8 SWNB8 IP IN pacel_unit
xb9_0 VSSA VBN VBC SWPB9 SWNB9 IP IN pacel_unit
xb9_1 VSSA VBN VBC SWPB9 SWNB9 IP IN pacel_unit
xb9_2 VSSA VBN VBC SWPB9 SWNB9 IP IN pacel_unit
xb9_3 VSSA VBN VBC SWPB9 SWNB9 IP IN pacel_unit
xb9_4 VSSA VBN VBC SWPB9 SWNB9 IP IN pacel_unit
xb9_5 VSSA VBN VBC SWPB9 SWNB9 IP IN pacel_unit
xb10_0 VSSA VBN VBC SWPB10 SWNB10 IP IN pacel_unit
xb10_1 VSSA VBN VBC SWPB10 SWNB10 IP IN pacel_unit
xb10_2 VSSA VBN VBC SWPB10 SWNB10 IP IN pacel_unit
xb10_3 VSSA VBN VBC SWPB10 SWNB10 IP IN pacel_unit
xb10_4 VSSA VBN VBC SWPB10 SWNB10 IP IN pacel_unit
xb10_5 VSSA VBN VBC SWPB10 SWNB10 IP IN pacel_unit

.ends pacel_array
