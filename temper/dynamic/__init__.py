"""Dynamic model of the current cell"""
