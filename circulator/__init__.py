"""Sizing tool and generators for the qcirc quasi-circulator."""
