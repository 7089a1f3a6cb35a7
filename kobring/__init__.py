"""kobring bench support: ngspice runs and waveform measurements."""
