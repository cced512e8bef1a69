# Front end layout failures

## Single-segment resistor shorted

LVS found Rz of the TIA and of int2 shorted (comp to first). Both are one rppd segment, and the drop from the far head ran straight down over the near head's via stack at the same x. The far end is now brought out sideways on Metal1 by 0.8 um before it is dropped.

## Tracks of the two columns overlapped at the spine

LVS found INT1_D joined to ib_red1, INT2_D to ib_red2 and int2.comp to parkn. A left-column track runs right to its spine line and a right-column track runs left to its own, so two tracks at the same height overlap on Metal4 wherever the right net's line lies left of the left net's line. Right-column channels are now moved down until they share no height with a left-column channel.

## Off-grid shapes

DRC reported Metal1 to Metal3 and Via1 and Via2 off the 5 nm grid. Gate bars and drops are centred on half a device width, which is often an odd number of nanometres. Every coordinate is now rounded to 5 nm before it is drawn, pins included.

## Drain via without Metal2 endcap

DRC reported 243 of M2.c1. The drain strap began at the edge of the first drain finger, so the first Via1 had no Metal2 endcap. The strap now starts 0.25 um before the first via.

## Latch-up spacing in wide PMOS

DRC reported LU.a at the TIA's 120 um load, whose far fingers were more than 20 um from the single well tie at its right. PMOS wider than 8 um now get a second tie on their left.

## Port pin longer than its spine line

DRC reported Pin.f_M3 for four ports whose spine line crosses one track only. The pin box reached 0.5 um below the line's end. It is now 0.3 um long and centred on the top track.

## Substrate ties out of reach in wide and tall NMOS

A latch-up check that measures every part of each N+ region (LU.b, 20 um; scripts/latchup.py
on the layout of revision d1b19fc) found twelve regions out of reach, up to 55.4 um from a tie:
the halves of the reducers' diodes (about 103 um wide with a tie at their right only), the first
reducer's end dummies (21 um), and the TIA and integrator tails, whose 25 and 20 um fingers
reached above a 1 um tie at their foot. The kit's deck passed them, because each shape touched a
tie's 20 um zone somewhere. An NMOS wider than 8 um now gets a tie on both sides, every NMOS tie
runs the full height of its active, and each diode half is drawn in pieces of one or two fingers
between ties. The farthest N+ is now 13.45 um from a tie (`make latchup` at revision 0773fbc).
