"""Characterisation"""
