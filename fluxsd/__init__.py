"""fluxsd measurement library"""
