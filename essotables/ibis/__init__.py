"""IBIS model, its reader and writer, and the companion tables"""
