"""View writers"""
