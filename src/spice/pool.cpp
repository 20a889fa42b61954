// ---------------------------------------------------------------------------
// pool.cpp  forked ngspice workers and a bounded request queue
// ---------------------------------------------------------------------------
#include "spice/pool.h"

#include <poll.h>
#include <sys/socket.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <stdexcept>
#include <thread>

namespace gadrive::spice {

namespace {

void write_all(int fd, const std::string& text) {
  size_t done = 0;
  while (done < text.size()) {
    ssize_t count = ::write(fd, text.data() + done, text.size() - done);
    if (count < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("worker pipe write: ") + std::strerror(errno));
    }
    done += static_cast<size_t>(count);
  }
}

// one line from fd, with leftover bytes kept in buffer; false at end of file
bool read_line(int fd, std::string& buffer, std::string& line) {
  for (;;) {
    auto newline = buffer.find('\n');
    if (newline != std::string::npos) {
      line = buffer.substr(0, newline);
      buffer.erase(0, newline + 1);
      return true;
    }
    char chunk[65536];
    ssize_t count = ::read(fd, chunk, sizeof chunk);
    if (count < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("worker pipe read: ") + std::strerror(errno));
    }
    if (count == 0) return false;
    buffer.append(chunk, static_cast<size_t>(count));
  }
}

[[noreturn]] void child_main(int fd, const std::string& run_folder, const Settings& settings,
                             const Setup& setup, const Handler& handler) {
  std::string buffer;
  std::string line;
  int         status = 0;
  try {
    Session session(run_folder, settings);
    setup(session);
    while (read_line(fd, buffer, line)) {
      json request = json::parse(line);
      if (request.value("op", "") == "quit") break;
      json reply;
      try {
        reply = handler(session, request);
      } catch (const std::exception& error) {
        reply = json{{"error", error.what()}};
      }
      write_all(fd, reply.dump() + "\n");
    }
  } catch (const std::exception& error) {
    // setup failed: answer every request with the reason
    json reply = json{{"error", error.what()}};
    try {
      while (read_line(fd, buffer, line)) {
        if (json::parse(line).value("op", "") == "quit") break;
        write_all(fd, reply.dump() + "\n");
      }
    } catch (...) {
    }
    status = 1;
  }
  ::close(fd);
  std::_Exit(status);
}

}  // namespace

// ---------------------------------------------------------------------------
// worker
// ---------------------------------------------------------------------------
Worker::Worker(std::string name, std::string run_folder, Settings settings, Setup setup,
               Handler handler)
    : name_(std::move(name)) {
  int pair[2];
  if (::socketpair(AF_UNIX, SOCK_STREAM, 0, pair) != 0)
    throw std::runtime_error("socketpair: " + std::string(std::strerror(errno)));
  pid_ = ::fork();
  if (pid_ < 0) throw std::runtime_error("fork: " + std::string(std::strerror(errno)));
  if (pid_ == 0) {
    ::close(pair[0]);
    child_main(pair[1], run_folder, settings, setup, handler);
  }
  ::close(pair[1]);
  socket_ = pair[0];
}

Worker::~Worker() {
  if (socket_ >= 0) {
    try {
      write_all(socket_, json{{"op", "quit"}}.dump() + "\n");
    } catch (...) {
    }
    ::close(socket_);
  }
  if (pid_ > 0) {
    int status = 0;
    ::waitpid(pid_, &status, 0);
  }
}

void Worker::send(const json& request) {
  write_all(socket_, request.dump() + "\n");
}

json Worker::receive() {
  std::string line;
  if (!read_line(socket_, pending_, line))
    throw std::runtime_error("worker " + name_ + " ended without a reply");
  return json::parse(line);
}

json Worker::call(const json& request) {
  send(request);
  json reply = receive();
  if (reply.contains("error"))
    throw SpiceError("worker " + name_ + ": " + reply["error"].get<std::string>());
  return reply;
}

// ---------------------------------------------------------------------------
// pool
// ---------------------------------------------------------------------------
Worker& Pool::add(std::string name, std::string run_folder, Settings settings, Setup setup,
                  Handler handler) {
  workers_.push_back(std::make_unique<Worker>(std::move(name), std::move(run_folder),
                                              settings, std::move(setup), std::move(handler)));
  return *workers_.back();
}

std::vector<json> Pool::run(const std::vector<std::pair<size_t, json>>& requests) {
  std::vector<json>   replies(requests.size());
  std::vector<int>    busy(workers_.size(), -1);   // request index per worker
  std::deque<size_t>  queue;
  for (size_t k = 0; k < requests.size(); ++k) queue.push_back(k);
  int in_flight = 0;

  while (!queue.empty() || in_flight > 0) {
    // start what may start
    for (auto it = queue.begin(); it != queue.end() && in_flight < jobs_;) {
      size_t index = requests[*it].first;
      if (busy.at(index) < 0) {
        workers_[index]->send(requests[*it].second);
        busy[index] = static_cast<int>(*it);
        ++in_flight;
        it = queue.erase(it);
      } else {
        ++it;
      }
    }

    // wait for any reply
    std::vector<pollfd> polls;
    std::vector<size_t> owners;
    for (size_t w = 0; w < workers_.size(); ++w)
      if (busy[w] >= 0) {
        polls.push_back(pollfd{workers_[w]->fd(), POLLIN, 0});
        owners.push_back(w);
      }
    if (::poll(polls.data(), polls.size(), -1) < 0 && errno != EINTR)
      throw std::runtime_error("poll: " + std::string(std::strerror(errno)));
    for (size_t p = 0; p < polls.size(); ++p) {
      if (polls[p].revents == 0) continue;
      size_t w = owners[p];
      replies[static_cast<size_t>(busy[w])] = workers_[w]->receive();
      busy[w] = -1;
      --in_flight;
    }
  }

  for (size_t k = 0; k < replies.size(); ++k)
    if (replies[k].contains("error"))
      throw SpiceError("worker " + workers_[requests[k].first]->name() + ": " +
                       replies[k]["error"].get<std::string>());
  return replies;
}

int default_jobs() {
  if (const char* text = std::getenv("GADRIVE_JOBS")) {
    int jobs = std::atoi(text);
    if (jobs > 0) return jobs;
  }
  unsigned cores = std::thread::hardware_concurrency();
  return cores == 0 ? 1 : static_cast<int>(cores);
}

}  // namespace gadrive::spice
