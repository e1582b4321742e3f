"""Aurlock's model of output error, ripple, supply rejection and noise"""
