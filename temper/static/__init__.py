"""Static model of the current cell"""
