Design review, second round: cases that held
============================================

Cases raised by a second reading of the plan and the specification. Each entry says what was
simulated to show it, what the design does now, and where the case is kept as a row.

1. The ratio FIFO between ref and DIV
-------------------------------------

The plan crossed the ratio word from the reference domain to the divider's through a two-entry
FIFO with Gray pointers. Two entries cannot carry one word a reference cycle: with synchronised
full and empty flags the pointer round trip is several cycles, so words are dropped or repeated;
with free-running pointers the offset after acquisition is whatever history left, and at an
offset of zero the divider reads the entry being written, with its edges within a few
nanoseconds of the reference's. Spread off hides it, since every word is 10.

Shown by: the modulator's Icarus bench (tb/citrell_mash_tb.sv) running the FIFO without
re-centring from every start offset with DIV crossing ref: at offset 0 479 of 1200 words arrive
wrong and over a thousand reads land within 10 ns of a write.

Fixed: the FIFO is eight entries deep, written every reference cycle and read on every DIV
rising edge with no handshake; a ``recentre`` pulse (the sequencer's, after lock and before
spread on) crosses as a toggle and sets the read pointer four to five entries behind the write
pointer. The bench runs 280 cases over all eight start offsets with DIV from -8 to +8 ns about
ref, jittered and wandering: after re-centring every word arrives in order, the nearest read
to a write of its entry being 21.8 ns away.

Kept as the row ``ratio_fifo`` (figure ``mash.fifo_failures``, at most 0) of the project's
configuration. The sequencer that pulses ``recentre`` is not built yet; its duty is written in
the RTL's header and the logic stays on the pending list.
