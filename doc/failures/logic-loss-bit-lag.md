# Loss-of-lock bit set a cycle after LOCK fell

The register case of the logic bench (`python3 -m verif.bench --only registers`) read STATUS right after stopping FDIVL in manual mode and found LOCK low with the sticky loss bit still clear. The lock detector registered its loss pulse, so the bit was set one LCLK cycle after LOCK fell, and a read in between saw neither lock nor loss. The loss condition is now decoded from the next value of the count error, so LOCK falls, the loss bit is set and the sequencer restarts on the same LCLK edge. The register case passes since.
