"""Segmented current-steering DACs: sizing, mismatch, netlists and the extracted-array count."""
