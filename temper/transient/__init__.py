"""Switching transients in ngspice"""
