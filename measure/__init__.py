"""Figures that the testbenches compute from what their decks write."""
