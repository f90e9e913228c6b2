"""laygo2 layouts of the completion detector."""
