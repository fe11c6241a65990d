"""Checks that read only the written files"""
