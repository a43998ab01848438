"""Own layout check of the unit-source array"""
