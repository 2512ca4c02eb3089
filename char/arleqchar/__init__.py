"""ARLEQ thin characteriser: ngspice decks in, Liberty out (see char/README.md)."""
VERSION = "0.1"
