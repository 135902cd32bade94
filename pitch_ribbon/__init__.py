"""Waveform measurements and the cycle model of the pitch-ribbon stimulation channel."""
