"""Dewpa's Verilog-A model: its decks and the extraction of its parameters."""
