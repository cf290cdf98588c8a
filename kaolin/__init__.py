"""Kaolin baseline holder sizing"""
