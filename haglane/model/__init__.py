"""Statistical model of the slice"""
