"""Checks and measurements"""
