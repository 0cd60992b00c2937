"""Bunif modulator tools"""
