"""Co-simulation of pll_core with the loop model"""
