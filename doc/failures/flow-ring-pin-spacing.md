# One routing violation beside the core ring held the router for a dozen passes

Twice the detailed router of the logic flow cleared every violation but one within four passes and then spent ten to thirteen more on it, each second pass a full one of about 1.5 CPU minutes. Both times it was a Metal3 spacing violation between the FDIVL pin on the left die edge and a VDD shape of the core ring (for example at x 1.06 to 1.36 um, y 52.60 to 52.82 um). The platform's grid joins the Metal1 rails to the ring on the left and right edges through via stacks (196 via shapes of VDD within 8 um of the left edge), so a Metal3 pin placed at a rail's height lies next to fixed metal that the router cannot move. The run of `python3 -m flow.run` with that pin took 872 CPU s (510 s wall on two threads), against 635 CPU s (409 s) once the pins had moved.

The pins are now placed on the top and bottom edges only (PLACE_PINS_ARGS with -exclude left:* and -exclude right:*), where the ring carries no via stacks, and the router has finished within six passes in every run since.
