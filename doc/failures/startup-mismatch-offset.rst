Start-up offset under mismatch
==============================

What failed
-----------

Three of four mismatch samples at tt did not settle within 12 ms of the supply ramp on the
extracted DDCC. Their differential output stayed 6.9, 7.9 and 6.1 mV from the operating point
of the same sample, and the common mode stayed within 0.6 mV (``signoff sim
signoff/taifilt.toml startup --corner tt --samples 4``). In sample 2 the operating point puts
the output 11.1 mV apart, while at 12 ms it is 4.3 mV apart.

Cause
-----

The plan took the drift for a shift of I x R_L, where I is the current into a bulk node. An
operating point of the generated start-up deck, with every DC path of each bulk node split
through a 0 V source, shows a net current of 142 fA to 267 fA into a bulk from the pair, of
which about 25 fA leaves through the preset switches and the rest through R_L (82 Gohm to
87 Gohm), so the bulks sit 9.6 mV to 20.3 mV above the average of their inputs. That net
current is the difference of two larger ones. Each 10/10 um pair finger passes about 53 fA
forward through its source junction and takes 27 fA to 45 fA back through its reverse-biased
drain junction.

The junction current does not set the offset. With the rail 20 mV lower the net currents fall
four times, with it 20 mV higher they rise, and with half the junction area on every pair
finger they fall too, and in each case the sample ends within 0.11 mV of the residual as built.
The offset appears only while the bulks rest on R_L: with the bulks held on their inputs by
the preset switches, after the integrators have settled, sample 2 puts the output 1.3 mV apart
instead of 11.1 mV. At DC the bulks follow their inputs with a gain well below 1 (0.28 for the
difference of the two bulks A of the first DDCC at tt, from a 20 mV differential DC step), so
each pair's mismatch needs a larger input to balance at DC than in preset, and the rest of the
offset builds up after the release with the bulks' time constant. What sets that DC gain was
not found.

Fix
---

None yet. A lower rail leaves the residual unchanged, and the rail already sits at its 80 mV
bound at slow and 0.55 V (``bias_rail_offset``). A preset held past the integrator reset, so
that the bulks are released at inputs that have already settled, made it worse (7.95 mV),
because the preset state carries the smaller offset of a DC gain of 1. The remaining levers are
in the DDCC's bulk network (the R_L devices and their gates), and the row stays pending. The
runs are in Attempts, Start-up under mismatch.
