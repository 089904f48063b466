"""Measurements on the sable-notch modulator's simulated waveforms."""
