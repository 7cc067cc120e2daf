"""Waveform measurements that the crossldo benches run as post scripts.
Each module reads ngspice wrdata tables and prints its figures as name = number."""
