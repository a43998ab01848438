"""Circuits of the block"""
