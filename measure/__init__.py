"""Figures from ngspice wrdata files, for signoff post scripts."""
