"""mapump measurements: waveform figures shared by the benches, the model and the tests."""
