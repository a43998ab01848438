"""Design procedure of the current cell"""
