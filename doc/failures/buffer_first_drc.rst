First DRC of the drawn write buffer
===================================

At commit 3e6d233 the whole core failed three rule groups in KLayout's and
Magic's decks (signoff run of the core configuration kept in the build
folder), all in the channel of trunks between the buffer and the array.

The metal3 pad of the via stack that takes a supply trunk up to its metal5
strap came 0.28 um from the next trunk (m3.2). Trunks of a net with a single
track were shorter than the metal3 minimum area (m3.6). The metal5 straps
ended at the centre of their via4, which left a notch under 1.6 um (m5.1).

The trunks now sit 0.85 um apart with the two wide supply trunks kept apart,
every trunk is at least 1 um long, and each strap runs 0.8 um past both of
its vias. Both decks have passed since commit 46a6a0e.
