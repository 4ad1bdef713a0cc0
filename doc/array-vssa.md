# PACEL array: the VSSA drop across the matrix and the elements' fixed errors

A record made outside CI with `python3 layout/vssa_drop.py` (Magic's resistance extraction of the
drawn array, simulated at DC in ngspice with the kit's models at tt_27C_1v80; VBN 0.7332 V and
VBC 1.0470 V from the whole circuit's operating point at that corner, both summing nodes at
0.665 V, every element switched to P, VSSA held at its pin). The rows' substrate taps are erased
before the extraction, so the figures are the metal's alone: with the taps kept, the extraction
joins the rows' buses through the substrate under their tap strips, which read the array before
the mesh at a 0.41 mV spread against 2.48 mV for the metal alone, far more conduction than the real
p-substrate gives. The extraction's unit currents carry no mismatch, so each element's error below
is its wiring's alone. Runs of 2026-12-24; the checks the sign-off makes on the array (DRC, LVS,
capacitance extraction) are unchanged and passed on the new layout (`signoff run
signoff/pacel_array.toml --only drc,lvs`, the same day).

| layout | sources above the pin (mV) | spread across the matrix (mV) | segment A element errors (%) | segment B element errors (%) |
|---|---|---|---|---|
| before: each row's 0.70 um metal1 bus fed from its left end, one 0.8 um metal1 strap | 5.18-7.66 | 2.48 | -0.273 to +0.300 (spread 0.574) | -0.104 to +0.141 (spread 0.245) |
| now: the VSSA mesh (below) | 0.322-0.367 | 0.045 | -0.0052 to +0.0079 (spread 0.013) | -0.0013 to +0.0014 (spread 0.0026) |

Before, A1 and A2 read +0.300% and +0.299%, A0 -0.273%, and the B elements ran from b0 +0.141% to
b10 -0.104%: larger than the random budget of a six-unit element (0.14%). The hand estimate of the
same geometry in the PACEL design review (R5-8: 0.55-3.25 mV, a 2.7 mV spread, 0.48% across
segment A) agrees in size; the extraction includes the contacts and the left strap's own length.

The mesh: above each row's bus a 3.6 um met3 strap, joined to the bus through a via1-via2 stack in
every slot's middle (between the drain tracks of the slot's two halves) and at the left metal1
strap; 12 um met4 verticals over every slot's middle tie the row straps together; an 8 um met4
strap at each side of the matrix runs down to the tail row's VSSA bus and into a 10 um met4 rail
below the tail row that carries the pin, so the matrix is fed from both sides alike. With the
mesh the sources sit within 0.045 mV of each other (aim: under 0.1 mV).

The B elements now take one inner, one middle and one outer slot pair each (layout/place_b.py):
their units' mean squared distances from the matrix centre lie within 2,386-2,568 um^2 (slot pitch
22.16 um, row pitch 7.4 um), against 1,184-3,931 um^2 for the round-robin placement before, so a
curved gradient, whatever its cause, moves them nearly alike.

The elements' errors of the present layout are in model/vssa_element_errors.txt (written by the
same script with `--write-errors`); the model scales each element's current by them at every
corner (PACEL model and its records), beside the fixed-seed mismatch draw of the schematic array.
What was not run: the drop at ss and ff (the currents scale with the corner, the metal's share of
the error with them), and the taps with a resistive substrate model.
