# Design failures

Each failure met while designing, with its cause and its fix. Runs are named by the bench and
corner that showed them.
