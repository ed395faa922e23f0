* sawdem 12-chip message
* Bits 0 1 1 0 0 1, Manchester coded, for a deck that includes chips.spice
* and for the model's 12-chip row. It starts with bit 0 and holds single and
* double chips of both levels.
.control
set chips = ( 0 1 1 0 1 0 0 1 0 1 1 0 )
.endc
