"""Comparisons of the models with ngspice and sign-off"""
