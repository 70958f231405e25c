# Band ripple of 1.29 dB on transistors

The network's AC design gave 0.27 dB of ripple over the six band points, but the band bench at tt printed `ripple_db = 1.29`, falling from 20.42 dBm at 1.9 GHz to 19.13 dBm at 2.7 GHz (high-band state).

## Cause

The AC design drives the drains from a Thevenin source of pi x Ron, as for a resistive switch. In the transient the cells are current sources limited by their cascodes, so output power follows the real part of the drain load. That resistance is not monotone over the band. In the present network (`signoff sim signoff/brovane.toml network_ac --corner tt`) it rises from 28.7 ohms at 1.7 GHz to 42.2 ohms at 2.1 GHz in the closed state and falls to 27.7 ohms at 2.7 GHz, and in the open state it peaks at 48.6 ohms at 2.1 GHz. Among the seven band points both states peak at 2.1 GHz, so the output falls towards both band edges. A pure current drive gives 3.34 dB of ripple (ripple_current_db) and the Thevenin drive of the AC design 0.46 dB (ripple_db), and the cells lie between the two. The tertiary state also leads by less than expected: the high-band state is better from 1.9 GHz up, 2.2 GHz included.

## Fix

Not fixed in this revision, and the band_flatness row stays open. A search of the network with a current-source drive and the same limits on drain resistance and phase found no flatter network (1.85 dB), so the next attempt must give the tertiary a larger share of the tuning (a larger Lt/Ls or kst) and design for a flat drain resistance rather than a flat voltage gain.
