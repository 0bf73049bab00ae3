# Trapezoid charge pulses 10% short

The walk bench and the channel bench's event generator drew each hit as a 1 ns trapezoid with 0.1 ns edges and a height of Q/1 ns. That carries 0.9 Q, so the walk bench injected 720 e- and 18 ke-, and the channel's range tops were 7.2 and 36 ke- rather than 8 and 40 ke-. It was found when the amplifier's drawn-block row gave 1.8 ke- for its 2 ke- step (row bench of the amplifier at every corner, extracted).

Fix: the height is Q over the effective width of 0.9 ns in the walk bench, the amplifier's row and `benches/make_channel_events.py`. The `pulse()` sources of the other benches already had 1 ns between the edges' midpoints and were right. Figures before this change in the README were made with the short pulses.
