#pragma once

#include <string>
#include <vector>

// Discriminator bit streams: '0' and '1', whitespace between them free, '#' starts a comment.
std::vector<int> read_stream(const std::string &path);
std::vector<int> parse_stream(const std::string &text, const std::string &source);
std::vector<int> count_excess(const std::vector<int> &q, int n);
