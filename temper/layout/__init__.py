"""Layout of the unit-source array"""
