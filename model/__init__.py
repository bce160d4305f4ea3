"""Phase-noise and frequency model of the DALO tank."""
