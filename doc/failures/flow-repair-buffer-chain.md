# Setup slack of the routed logic down to 53 ps through a chain of 32 buffers

With ABC's area script, the routed logic met setup at the slow corner by only 0.0527 ns. The worst path runs from the LCLK synchroniser of the Gray count through the Gray-to-binary conversion, the count error and the lock decision into the enable of the sequencer's count registers. Synthesis had left the conversion as a chain of exclusive-ORs, and the path missed by 0.957 ns once the flow estimated its wires from global routing. The repair after global routing then inserted a chain of 32 single buffers in series on that path (3.5 ns at the slow corner) and ended at the setup margin.

Synthesis now uses ABC's delay script, as the platform does by default. The same floorplan then met setup at the slow corner by 0.42 ns with no such chain, and the routed block had 1,973 cells against 2,119.
