"""Simulation engine: ngspice, worker pool, cache and decks"""
