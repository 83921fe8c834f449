"""OTTIS crossing and settling runs"""
