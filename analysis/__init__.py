"""stagerect analysis: ngspice runner, rectifier benches, hand analysis, spec check."""
