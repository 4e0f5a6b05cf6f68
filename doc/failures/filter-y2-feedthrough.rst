Section output fed from its input through the y2 capacitor
==========================================================

What failed
-----------

Once the integrator zero was cancelled, the response at tt and code 10 fell
5.3 dB below a fourth-order Butterworth at 4 fc, with a notch near 1.1 kHz and
a floor of -69 dB above 2 kHz. Each section showed the same notch and a floor
near -35 dB. The run was the ``ac`` bench at tt, codes 0, 10, 20 and 31, with
the section responses written by the bench.

Cause
-----

The follower loop holds bulk B at the level of bulk A. Bulk A carries y1 times
C_B over the bulk node's total capacitance, so the C_B of y2 passes that share
of y1 on to the y2 node. In the first DDCC of a section, y1 is the section
input and y2 the section output, so each section has a direct path of about
1.8 %. It has the opposite sign to the main path beyond fc, which gives the
notch where the main path falls to -35 dB. The zero had hidden it, because its
own feed-through had the same sign as the path.

Fix
---

A second capacitor from the same follower into y2 (``xky``, 0.445 of the C_B
unit) takes the current back. The ``ac`` bench then gives -49.2 dB at 631 Hz
against -49.7 dB for the ideal response, and the floor falls below -76 dB.
