"""Comparisons of the models against ngspice"""
